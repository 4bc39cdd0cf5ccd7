// Latch sense amplifier model

`timescale 1ns / 1ps

module sense_amp (
    input      BL,
    input      BLB,
    input      SAE,
    output reg OUT,
    output reg OUTB,
    inout      VDD,
    inout      VSS
);

    reg armed;

    // precharge while SAE is low, resolve on its rising edge, hold while it is high
    always_latch begin
        if (VDD !== 1'b1 || VSS !== 1'b0 || (SAE !== 1'b0 && SAE !== 1'b1)) begin
            {OUT, OUTB} = 2'bxx;
            armed = 1'b0;
        end else if (SAE === 1'b0) begin
            {OUT, OUTB} = 2'b11;
            armed = 1'b1;
        end else if (armed) begin
            if (BL === 1'b1 && BLB === 1'b0)
                {OUT, OUTB} = 2'b10;
            else if (BL === 1'b0 && BLB === 1'b1)
                {OUT, OUTB} = 2'b01;
            else
                {OUT, OUTB} = 2'bxx;
            armed = 1'b0;
        end
    end

endmodule
