// Array model checks

`timescale 1ns / 1ps

module array_tb;

    reg [7:0] rsel = 8'b0, wsel = 8'b0, data = 8'b0;
    reg pcb = 1'b0, we = 1'b0, sae = 1'b0;
    wire [7:0] out, outb;
    supply1 vdd;
    supply0 vss;

    sram8x8 dut (
        .RSEL0(rsel[0]), .RSEL1(rsel[1]), .RSEL2(rsel[2]), .RSEL3(rsel[3]),
        .RSEL4(rsel[4]), .RSEL5(rsel[5]), .RSEL6(rsel[6]), .RSEL7(rsel[7]),
        .WSEL0(wsel[0]), .WSEL1(wsel[1]), .WSEL2(wsel[2]), .WSEL3(wsel[3]),
        .WSEL4(wsel[4]), .WSEL5(wsel[5]), .WSEL6(wsel[6]), .WSEL7(wsel[7]),
        .PCB(pcb), .WE(we),
        .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]),
        .D4(data[4]), .D5(data[5]), .D6(data[6]), .D7(data[7]),
        .SAE(sae),
        .OUT0(out[0]), .OUT1(out[1]), .OUT2(out[2]), .OUT3(out[3]),
        .OUT4(out[4]), .OUT5(out[5]), .OUT6(out[6]), .OUT7(out[7]),
        .OUTB0(outb[0]), .OUTB1(outb[1]), .OUTB2(outb[2]), .OUTB3(outb[3]),
        .OUTB4(outb[4]), .OUTB5(outb[5]), .OUTB6(outb[6]), .OUTB7(outb[7]),
        .VDD(vdd), .VSS(vss)
    );

    // write one row in the order of the pattern bench, with or without its read select
    task write(input integer row, input [7:0] word, input read_select);
        begin
            data = word;
            #0.05 pcb = 1'b1;
            #0.05 we = 1'b1;
            #0.05 rsel[row] = read_select;
            wsel[row] = 1'b1;
            #0.5 rsel[row] = 1'b0;
            wsel[row] = 1'b0;
            #0.05 we = 1'b0;
            #0.1 pcb = 1'b0;
            #0.2;
        end
    endtask

    // read the selected rows, print OUT7..OUT0 and OUTB7..OUTB0, and precharge after it or not
    task read(input [8*24-1:0] name, input [7:0] rows, input precharge);
        begin
            #0.05 pcb = 1'b1;
            #0.05 rsel = rows;
            #0.17 sae = 1'b1;
            #0.1 rsel = 8'b0;
            #0.45 $display("%0s %b %b", name, out, outb);
            sae = 1'b0;
            #0.03 pcb = precharge ? 1'b0 : 1'b1;
            #0.15;
        end
    endtask

    // read while the precharge is still on
    task read_against_precharge(input [8*24-1:0] name, input integer row);
        begin
            #0.1 rsel[row] = 1'b1;
            #0.17 sae = 1'b1;
            #0.1 rsel[row] = 1'b0;
            #0.45 $display("%0s %b %b", name, out, outb);
            sae = 1'b0;
            #0.18;
        end
    endtask

    initial begin
        #1;
        write(0, 8'b01010101, 1'b1);
        write(1, 8'b10101010, 1'b1);
        read("row_0", 8'b00000001, 1'b1);
        read("row_1", 8'b00000010, 1'b1);
        read("rows_0_and_1", 8'b00000011, 1'b1);
        read("row_2_unwritten", 8'b00000100, 1'b1);
        read("row_0_again", 8'b00000001, 1'b0);
        read("row_1_no_precharge", 8'b00000010, 1'b1);
        read_against_precharge("row_1_precharge_on", 1);
        read("row_1_again", 8'b00000010, 1'b1);
        write(3, 8'b00001111, 1'b1);
        read("row_3", 8'b00001000, 1'b1);
        write(3, 8'b11110000, 1'b0);
        read("row_3_wsel_only", 8'b00001000, 1'b1);
        $finish(0);
    end

endmodule
