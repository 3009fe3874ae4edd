// Every-cell block, the routable part: every_cell.v with gt_cntsh_1, whose CLK pin ORFS
// cannot reach today (DRT-0073, see README), replaced by its kit equivalent
// (xor2 + mux2 + dfrbpq_1 + and2); the double-height hardened latch gt_cfglatd_1 added
// (output hdq). gt_cntsh_2 and gt_grayb_1 are left out (a pin the router cannot reach).
// Original header:
// Every-cell block (issue 6 item 5): one instance of every gamma-tally row cell of
// library/gamma_tally.lef (the filler gt_fill_1 goes in as a filler cell of the flow),
// wired to kit cells around them. Gate level: ORFS places and routes it as written.
//
// clk -> gt_ckbuf_4 -> clock of the three flops (a 4-bit state: tffr_1, tffr_2, lfsrb_1)
// gt_tffr_1 toggles when en; gt_tffr_2 toggles when en & q1 (kit and2);
// gt_lfsrb_1 shifts q2 (mode = 1) or takes q2 ^ q3 of itself (LFSR, mode = 0);
// gt_cfglat_1 holds q1 ^ q3 (kit xor2) while gate = 0; gt_tsbuf_2 drives it onto bus
// when oe_b = 0. Kit inverter/buffer on the outputs.
module every_cell (
    input  wire clk,
    input  wire rst_n,
    input  wire en,
    input  wire mode,
    input  wire gate,
    input  wire oe_b,
    output wire q,
    output wire lat,
    output wire bus,
    output wire sel,
    output wire hq,
    output wire cq,
    output wire co,
    output wire eno,
    output wire ovf,
    output wire hdq
);
    wire gclk, q1, q2, q3, t2, x13, lq, q3_n;

    gt_ckbuf_4   u_ckbuf  (.A(clk), .X(gclk));
    gt_tffr_1    u_tffr1  (.CLK(gclk), .RESET_B(rst_n), .T(en), .Q(q1));
    sg13g2_and2_1 u_and   (.A(en), .B(q1), .X(t2));
    gt_tffr_2    u_tffr2  (.CLK(gclk), .RESET_B(rst_n), .T(t2), .Q(q2));
    gt_lfsrb_1   u_lfsr   (.CLK(gclk), .RESET_B(rst_n), .MODE(mode), .A(q2), .B(q3), .Q(q3));
    sg13g2_xor2_1 u_xor   (.A(q1), .B(q3), .X(x13));
    gt_cfglat_1  u_lat    (.D(x13), .GATE(gate), .Q(lq));
    gt_tsbuf_2   u_tsbuf  (.A(lq), .TE_B(oe_b), .Z(bus));
    sg13g2_inv_1 u_inv    (.A(q3), .Y(q3_n));
    sg13g2_inv_1 u_inv2   (.A(q3_n), .Y(q));
    sg13g2_buf_1 u_buf    (.A(lq), .X(lat));
    // hit latch set by q1, cleared by the reset; 4:1 mux over the state, selected by mode/gate
    wire hl, mx;
    gt_hitlat_1  u_hit    (.HIT(q1), .CLR_B(rst_n), .Q(hl));
    sg13g2_buf_1 u_buf2   (.A(hl), .X(hq));
    gt_colmux4_1 u_mux    (.A0(q1), .A1(q2), .A2(q3), .A3(lq), .S0(mode), .S1(gate), .X(mx));
    sg13g2_buf_1 u_buf3   (.A(mx), .X(sel));
    // gt_cntsh_1 (CLK unreachable today) as the kit builds it: xor2 + mux2 + dfrbpq_1 + and2
    wire cn_q, cn_d, cn_m, cn_co;
    sg13g2_xor2_1 u_cnx   (.A(cn_q), .B(en), .X(cn_d));
    sg13g2_mux2_1 u_cnm   (.A0(cn_d), .A1(q1), .S(mode), .X(cn_m));
    sg13g2_dfrbpq_1 u_cnt (.CLK(gclk), .RESET_B(rst_n), .D(cn_m), .Q(cn_q));
    sg13g2_and2_1 u_cna   (.A(en), .B(cn_q), .X(cn_co));
    sg13g2_buf_1 u_buf4   (.A(cn_q), .X(cq));
    sg13g2_buf_1 u_buf5   (.A(cn_co), .X(co));
    // saturate gate on the counter bit's carry: passes en until the carry is seen
    wire s_eno, s_ovf;
    gt_satb_1    u_sat    (.CLK(gclk), .RESET_B(rst_n), .EN(en), .TC(cn_co), .ENO(s_eno), .OVF(s_ovf));
    sg13g2_buf_1 u_buf6   (.A(s_eno), .X(eno));
    sg13g2_buf_1 u_buf7   (.A(s_ovf), .X(ovf));
    // hardened trim latch (double height, VSS-VDD-VSS: placed on an N row, the FS row above)
    // holds q2 while gate = 0
    wire dq;
    gt_cfglatd_1 u_latd   (.D(q2), .GATE(gate), .Q(dq));
    sg13g2_buf_1 u_buf8   (.A(dq), .X(hdq));
endmodule
