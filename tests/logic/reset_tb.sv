// Reset with no reference

`timescale 1ns / 1ps

module reset_tb;
    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] addr = 4'd0;
    logic [7:0] wdata = 8'd0;
    logic       wr = 1'b0;
    logic       fb4 = 1'bx;
    logic       cmp_out = 1'bx;
    logic       n_ack = 1'bx;
    logic       div_ack = 1'bx;

    wire [7:0] rdata;
    wire       en, en_f, en_p, n_req, div_req, cmp_clk, r4, clk_ok;
    wire [1:0] preset, gain, div;
    wire [2:0] band, angle, cmp_sel;
    wire [4:0] n;
    wire [9:0] trim;
    wire [3:0] ramp;

    pll_ctrl dut (.*);

    wire [48:0] outputs = {en, preset, en_f, en_p, gain, band, n, n_req, div, div_req,
                           angle, trim, cmp_clk, cmp_sel, ramp, r4, clk_ok};

    integer unknowns = 0;
    integer i, a;

    // count unknown output bits, every register read back too
    task automatic check(input string label);
        integer found;
        found = 0;
        for (i = 0; i < 49; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
        for (a = 0; a < 16; a++) begin
            addr = a[3:0];
            #1;
            for (i = 0; i < 8; i++)
                if (rdata[i] !== 1'b0 && rdata[i] !== 1'b1) found++;
        end
        addr = 4'd0;
        $display("reset check at %0d ns (%s): %0d unknown bits", $time, label, found);
        unknowns += found;
    endtask

    initial begin
        // reference held off, reset asserted from power-up
        #1 rst_n = 1'b0;
        #10 check("11 ns");
        #990 check("1 us");
        if (div !== 2'd3) begin
            $display("reset check: output divider not off");
            unknowns++;
        end
        if (en_f !== 1'b0 || en_p !== 1'b0 || clk_ok !== 1'b0) begin
            $display("reset check: transconductors or clk_ok not low");
            unknowns++;
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
