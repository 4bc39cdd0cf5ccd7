// Sense amplifier model checks

`timescale 1ns / 1ps

module sense_amp_tb;

    reg bl = 1'b1, blb = 1'b1, sae = 1'b0, vdd = 1'b1;
    wire out, outb;
    wire vss = 1'b0;
    wire vdd_net = vdd;

    sense_amp dut (.BL(bl), .BLB(blb), .SAE(sae), .OUT(out), .OUTB(outb), .VDD(vdd_net), .VSS(vss));

    task sense(input [8*24-1:0] name, input bl_level, input blb_level);
        begin
            bl = bl_level;
            blb = blb_level;
            #1 $display("%0s_precharge %b%b", name, out, outb);
            sae = 1'b1;
            #1 $display("%0s %b%b", name, out, outb);
            bl = ~bl_level;
            blb = ~blb_level;
            #1 $display("%0s_held %b%b", name, out, outb);
            sae = 1'b0;
            #1;
        end
    endtask

    initial begin
        sense("bl_high", 1'b1, 1'b0);
        sense("blb_high", 1'b0, 1'b1);
        sense("equal_high", 1'b1, 1'b1);
        sense("equal_low", 1'b0, 1'b0);
        sense("bl_unknown", 1'bx, 1'b0);
        sense("blb_floating", 1'b1, 1'bz);
        $display("low %b%b", out, outb);
        vdd = 1'b0;
        #1 $display("unpowered %b%b", out, outb);
        $finish(0);
    end

endmodule
