// orvote_tmr4: a 4-bit register held in three copies and voted bit by bit. Each copy takes
// the voted bit back on every edge while load is low, so an upset copy is mended at the next
// edge, and err records that the copies differed until rst_n clears it. load and rst_n pass
// through glitch filters. or_xor2_x1 compares the copies, and the OR of the compares is left
// to Yosys and the kit's cells. Copy 2 loads through the NMOS-only mux, so that the three
// copies do not all share one mux design. rst_n clears err at once, and its release reaches
// err two clock edges later, through a synchroniser of two or_dfftgr_x1.
module orvote_tmr4 (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [3:0] d,
    output wire [3:0] q,
    output wire [3:0] qn,
    output wire       err
);
    wire load_f;
    wire rst_nf;
    or_tfilt_x1 u_load_filt (.A(load),  .X(load_f));
    or_tfilt_x1 u_rst_filt  (.A(rst_n), .X(rst_nf));

    // copy k of bit i is c0[i], c1[i], c2[i]
    wire [3:0] c0, c1, c2;
    wire [3:0] n0, n1, n2;
    wire [3:0] d01, d12;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : g_bit
            or_mux2_x1  u_mux0 (.A0(q[i]), .A1(d[i]), .S(load_f), .X(n0[i]));
            or_mux2_x1  u_mux1 (.A0(q[i]), .A1(d[i]), .S(load_f), .X(n1[i]));
            or_mux2n_x1 u_mux2 (.A0(q[i]), .A1(d[i]), .S(load_f), .X(n2[i]));
            or_dfftg_x1 u_ff0  (.D(n0[i]), .CK(clk), .Q(c0[i]));
            or_dfftg_x1 u_ff1  (.D(n1[i]), .CK(clk), .Q(c1[i]));
            or_dfftg_x1 u_ff2  (.D(n2[i]), .CK(clk), .Q(c2[i]));
            // the output voters of bits 0 and 1 have twice the output drive
            if (i < 2) begin : g_strong
                or_maj3_x2 u_vote (.A(c0[i]), .B(c1[i]), .C(c2[i]), .X(q[i]), .XN(qn[i]));
            end else begin : g_plain
                or_maj3_x1 u_vote (.A(c0[i]), .B(c1[i]), .C(c2[i]), .X(q[i]), .XN(qn[i]));
            end
            or_xor2_x1  u_diff01 (.A(c0[i]), .B(c1[i]), .X(d01[i]));
            or_xor2_x1  u_diff12 (.A(c1[i]), .B(c2[i]), .X(d12[i]));
        end
    endgenerate

    // the release of rst_n, taken in step with clk, so that err's reset ends on a clock edge
    wire rst_s1, rst_s2;
    or_dfftgr_x1 u_rst_s1 (.CK(clk), .D(1'b1),   .RN(rst_nf), .Q(rst_s1));
    or_dfftgr_x1 u_rst_s2 (.CK(clk), .D(rst_s1), .RN(rst_nf), .Q(rst_s2));

    wire differ = |(d01 | d12);
    or_dfftgr_x1 u_err (.CK(clk), .D(err | differ), .RN(rst_s2), .Q(err));
endmodule
