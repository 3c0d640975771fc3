// Testbench of orvote_tmr4, RTL or routed netlist (GATE): one upset copy of each of three bits in turn
`timescale 1ns/10ps
`ifdef GATE
`define COPY0 dut.\g_bit[0].u_ff0 .Q
`define COPY1 dut.\g_bit[1].u_ff1 .Q
`define COPY2 dut.\g_bit[2].u_ff2 .Q
`else
`define COPY0 dut.g_bit[0].u_ff0.Q
`define COPY1 dut.g_bit[1].u_ff1.Q
`define COPY2 dut.g_bit[2].u_ff2.Q
`endif

module tb_orvote_tmr4;
    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg load = 1'b1;
    reg [3:0] d = 4'b1010;
    wire [3:0] q, qn;
    wire err;
    integer fails = 0;
    integer k;

    orvote_tmr4 dut (.clk(clk), .rst_n(rst_n), .load(load), .d(d), .q(q), .qn(qn), .err(err));

    always #10 clk = ~clk;

    task expect (input [3:0] q_want, input err_want, input [80*8-1:0] what);
        begin
            if (q !== q_want || qn !== ~q_want || err !== err_want) begin
                $display("FAIL %0s: q=%b qn=%b err=%b, want q=%b qn=%b err=%b",
                         what, q, qn, err, q_want, ~q_want, err_want);
                fails = fails + 1;
            end
        end
    endtask

    initial begin
        // err cleared while the word is loaded; inputs change at the falling edge
        @(posedge clk); @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk); @(negedge clk);
        expect(4'b1010, 1'b0, "word loaded");
        load = 1'b0;
        d = 4'b0101;
        @(posedge clk); @(posedge clk); @(negedge clk);
        expect(4'b1010, 1'b0, "word held with load low");
        for (k = 0; k < 3; k = k + 1) begin
            // copy k of bit k upset between edges
            case (k)
                0: `COPY0 = ~`COPY0;
                1: `COPY1 = ~`COPY1;
                2: `COPY2 = ~`COPY2;
            endcase
            #2;
            expect(4'b1010, 1'b0, "vote right with one copy upset");
            @(posedge clk); @(negedge clk);
            if ({`COPY2, `COPY1, `COPY0} !== 3'b010) begin
                $display("FAIL copy %0d not mended at the next edge: %b", k, {`COPY2, `COPY1, `COPY0});
                fails = fails + 1;
            end
            expect(4'b1010, 1'b1, "err set by the upset copy");
            @(posedge clk); @(negedge clk);
            expect(4'b1010, 1'b1, "err held");
            rst_n = 1'b0;
            #5;
            expect(4'b1010, 1'b0, "err cleared by rst_n");
            rst_n = 1'b1;
            // an upset before each of the two edges after rst_n rises is not recorded
            `COPY0 = ~`COPY0;
            @(posedge clk); @(negedge clk);
            expect(4'b1010, 1'b0, "err held clear at the first edge after rst_n");
            `COPY0 = ~`COPY0;
            @(posedge clk); @(negedge clk);
            expect(4'b1010, 1'b0, "err held clear at the second edge after rst_n");
        end
        load = 1'b1;
        @(posedge clk); @(negedge clk);
        expect(4'b0101, 1'b0, "second word loaded");
        if (fails == 0)
            $display("tb_orvote_tmr4: pass");
        else
            $display("tb_orvote_tmr4: fail, %0d checks", fails);
        $finish;
    end
endmodule
