// RHSP16T bitcell model

`timescale 1ns / 1ps

module rhsp16t (
    inout  BL,
    inout  BLB,
    input  WL,
    input  WWL,
    inout  VDD,
    inout  VSS
);

    reg q;
    reg bl_drive, blb_drive;

    // Write only with WWL high and WL low, because the transistor cell writes through both access pairs and a
    // write through the NMOS pair alone is not defined at every corner. Release both word lines in the same
    // time step, since WL rising ahead of WWL falling leaves X.
    always_latch begin
        if (VDD !== 1'b1 || VSS !== 1'b0)
            q = 1'bx;
        else if (WWL === 1'b1 && WL !== 1'b0)
            q = 1'bx;
        else if (WWL === 1'b1)
            q = ((BL === 1'b0 || BL === 1'b1) && BLB === ~BL) ? BL : 1'bx;
        else if (WWL !== 1'b0)
            q = 1'bx;
    end

    // Read through the PMOS access pair, which can only discharge a bit line. The drive is worked out in one
    // procedural step because Icarus evaluates a conditional assign piece by piece, and the zero-width X it
    // shows on a word line edge would spoil the charge that the precharge model holds.
    always_comb begin
        if (WL === 1'b1)
            {bl_drive, blb_drive} = 2'bzz;
        else if (WL !== 1'b0 || VDD !== 1'b1 || VSS !== 1'b0)
            {bl_drive, blb_drive} = 2'bxx;
        else if (q === 1'b1)
            {bl_drive, blb_drive} = 2'bz0;
        else if (q === 1'b0)
            {bl_drive, blb_drive} = 2'b0z;
        else
            {bl_drive, blb_drive} = 2'bxx;
    end

    assign (pull0, pull1) BL = bl_drive;
    assign (pull0, pull1) BLB = blb_drive;

endmodule
