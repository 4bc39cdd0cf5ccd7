// 8x8 RHSP16T array model

`timescale 1ns / 1ps

module precharge (
    inout BL,
    inout BLB,
    input PCB,
    inout VDD
);

    reg drive;
    reg bl_charge, blb_charge;

    // pull both lines to VDD and equalize them while PCB is low
    always_comb begin
        if (PCB === 1'b1)
            drive = 1'bz;
        else if (PCB === 1'b0 && VDD === 1'b1)
            drive = 1'b1;
        else
            drive = 1'bx;
    end

    assign BL = drive;
    assign BLB = drive;

    // keep the charge of a released line
    assign (weak0, weak1) BL = bl_charge;
    assign (weak0, weak1) BLB = blb_charge;

    // A released line is known only while nothing has moved it from its precharged level. Once a cell or the
    // write driver has moved it, it is unknown until the next precharge, so that a read without precharge
    // gives X rather than the level of the previous access. The charge is updated with nonblocking
    // assignments, so that only the level at which the line settles in a time step counts.
    always_latch
        bl_charge <= (PCB !== 1'b1 || BL === bl_charge) ? BL : 1'bx;

    always_latch
        blb_charge <= (PCB !== 1'b1 || BLB === blb_charge) ? BLB : 1'bx;

endmodule


module write_driver (
    input D,
    input WE,
    inout BL,
    inout BLB,
    inout VDD,
    inout VSS
);

    reg bl_drive, blb_drive;

    // drive the data onto the pair while WE is high
    always_comb begin
        if (WE === 1'b0)
            {bl_drive, blb_drive} = 2'bzz;
        else if (WE !== 1'b1 || VDD !== 1'b1 || VSS !== 1'b0)
            {bl_drive, blb_drive} = 2'bxx;
        else if (D === 1'b1)
            {bl_drive, blb_drive} = 2'b10;
        else if (D === 1'b0)
            {bl_drive, blb_drive} = 2'b01;
        else
            {bl_drive, blb_drive} = 2'bxx;
    end

    assign BL = bl_drive;
    assign BLB = blb_drive;

endmodule


module wl_driver (
    input      RSEL,
    output reg WL,
    inout      VDD,
    inout      VSS
);

    always_comb begin
        if (VDD !== 1'b1 || VSS !== 1'b0)
            WL = 1'bx;
        else
            WL = ~RSEL;
    end

endmodule


module wwl_driver (
    input      WSEL,
    output reg WWL,
    inout      VDD,
    inout      VSS
);

    always_comb begin
        if (VDD !== 1'b1 || VSS !== 1'b0 || (WSEL !== 1'b0 && WSEL !== 1'b1))
            WWL = 1'bx;
        else
            WWL = WSEL;
    end

endmodule


module sram8x8 (
    input  RSEL0, RSEL1, RSEL2, RSEL3, RSEL4, RSEL5, RSEL6, RSEL7,
    input  WSEL0, WSEL1, WSEL2, WSEL3, WSEL4, WSEL5, WSEL6, WSEL7,
    input  PCB,
    input  WE,
    input  D0, D1, D2, D3, D4, D5, D6, D7,
    input  SAE,
    output OUT0, OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7,
    output OUTB0, OUTB1, OUTB2, OUTB3, OUTB4, OUTB5, OUTB6, OUTB7,
    inout  VDD,
    inout  VSS
);

    localparam ROWS = 8;
    localparam COLUMNS = 8;

    wire [ROWS-1:0] rsel = {RSEL7, RSEL6, RSEL5, RSEL4, RSEL3, RSEL2, RSEL1, RSEL0};
    wire [ROWS-1:0] wsel = {WSEL7, WSEL6, WSEL5, WSEL4, WSEL3, WSEL2, WSEL1, WSEL0};
    wire [COLUMNS-1:0] data = {D7, D6, D5, D4, D3, D2, D1, D0};
    wire [ROWS-1:0] wl, wwl;
    wire [COLUMNS-1:0] bl, blb, out, outb;

    assign {OUT7, OUT6, OUT5, OUT4, OUT3, OUT2, OUT1, OUT0} = out;
    assign {OUTB7, OUTB6, OUTB5, OUTB4, OUTB3, OUTB2, OUTB1, OUTB0} = outb;

    genvar row, column;

    // place the row drivers and the cells
    for (row = 0; row < ROWS; row = row + 1) begin : rows
        wl_driver xwl (.RSEL(rsel[row]), .WL(wl[row]), .VDD(VDD), .VSS(VSS));
        wwl_driver xwwl (.WSEL(wsel[row]), .WWL(wwl[row]), .VDD(VDD), .VSS(VSS));

        for (column = 0; column < COLUMNS; column = column + 1) begin : columns
            rhsp16t xcell (.BL(bl[column]), .BLB(blb[column]), .WL(wl[row]), .WWL(wwl[row]),
                           .VDD(VDD), .VSS(VSS));
        end
    end

    // place the column periphery
    for (column = 0; column < COLUMNS; column = column + 1) begin : columns
        precharge xpre (.BL(bl[column]), .BLB(blb[column]), .PCB(PCB), .VDD(VDD));
        write_driver xwd (.D(data[column]), .WE(WE), .BL(bl[column]), .BLB(blb[column]),
                          .VDD(VDD), .VSS(VSS));
        sense_amp xsa (.BL(bl[column]), .BLB(blb[column]), .SAE(SAE), .OUT(out[column]), .OUTB(outb[column]),
                       .VDD(VDD), .VSS(VSS));
    end

endmodule
