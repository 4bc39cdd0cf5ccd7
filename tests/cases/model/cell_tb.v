// Bitcell model checks

`timescale 1ns / 1ps

module cell_tb;

    reg wl = 1'b1, wwl = 1'b0;
    reg drive = 1'b0, bl_value = 1'b1, blb_value = 1'b1;
    reg vdd = 1'b1;
    wire bl, blb;
    wire vss = 1'b0;
    wire vdd_net = vdd;

    // stand in for precharged bit lines, which a read can pull down
    assign (weak0, weak1) bl = 1'b1;
    assign (weak0, weak1) blb = 1'b1;
    assign bl = drive ? bl_value : 1'bz;
    assign blb = drive ? blb_value : 1'bz;

    rhsp16t dut (.BL(bl), .BLB(blb), .WL(wl), .WWL(wwl), .VDD(vdd_net), .VSS(vss));

    // drive the bit lines and hold the word lines at the given levels for 1 ns
    task access(input bl_level, input blb_level, input wwl_level, input wl_level);
        begin
            bl_value = bl_level;
            blb_value = blb_level;
            drive = 1'b1;
            #1 wwl = wwl_level;
            wl = wl_level;
            #1 wwl = 1'b0;
            wl = 1'b1;
            #1 drive = 1'b0;
            #1;
        end
    endtask

    task write(input bl_level, input blb_level);
        access(bl_level, blb_level, 1'b1, 1'b0);
    endtask

    task read(input [8*24-1:0] name);
        begin
            wl = 1'b0;
            #1 $display("%0s %b%b", name, bl, blb);
            wl = 1'b1;
            #1;
        end
    endtask

    initial begin
        #1 $display("hold %b%b", bl, blb);
        write(1'b1, 1'b0);
        read("read_1");
        $display("hold_1 %b%b", bl, blb);
        write(1'b0, 1'b1);
        read("read_0");
        write(1'b1, 1'b1);
        read("write_both_high");
        write(1'b0, 1'b0);
        write(1'b0, 1'b1);
        read("read_0_again");
        write(1'b0, 1'b0);
        read("write_both_low");
        write(1'b1, 1'b0);
        write(1'bx, 1'b0);
        read("write_unknown");
        write(1'b1, 1'b0);
        vdd = 1'b0;
        #1 vdd = 1'b1;
        #1 read("after_power_loss");

        // write both values through both pairs
        write(1'b1, 1'b0);
        read("write_1");
        write(1'b0, 1'b1);
        read("write_0");

        // write through the NMOS pair alone
        write(1'b0, 1'b1);
        access(1'b1, 1'b0, 1'b1, 1'b1);
        read("write_pair_alone_1");
        write(1'b1, 1'b0);
        access(1'b0, 1'b1, 1'b1, 1'b1);
        read("write_pair_alone_0");
        write(1'b1, 1'b0);
        access(1'b0, 1'b1, 1'b1, 1'bx);
        read("write_wl_unknown");

        // read against driven bit lines of the other value
        write(1'b1, 1'b0);
        access(1'b0, 1'b1, 1'b0, 1'b0);
        read("read_driven_1");
        write(1'b0, 1'b1);
        access(1'b1, 1'b0, 1'b0, 1'b0);
        read("read_driven_0");
        $finish(0);
    end

endmodule
