// Every-cell block (issue 6 item 5, issue 14): one instance of every gamma-tally row cell of
// library/gamma_tally.lef (the filler gt_fill_1 goes in as a filler cell of the flow),
// wired to kit cells around them. Gate level: ORFS places and routes it as written.
// tests/flow/test_pnr.py requires every row cell MACRO of the LEF in the routed netlist.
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
    output wire c2q,
    output wire c2o,
    output wire gq,
    output wire gx,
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
    // counter/shift bit: counts en, shifts q1 in when mode = 1
    wire cn_q, cn_co;
    gt_cntsh_1   u_cnt    (.CLK(gclk), .RESET_B(rst_n), .MODE(mode), .T(en), .SI(q1), .Q(cn_q), .CO(cn_co));
    sg13g2_buf_1 u_buf4   (.A(cn_q), .X(cq));
    sg13g2_buf_1 u_buf5   (.A(cn_co), .X(co));
    // saturate gate on the counter bit's carry: passes en until the carry is seen
    wire s_eno, s_ovf;
    gt_satb_1    u_sat    (.CLK(gclk), .RESET_B(rst_n), .EN(en), .TC(cn_co), .ENO(s_eno), .OVF(s_ovf));
    sg13g2_buf_1 u_buf6   (.A(s_eno), .X(eno));
    sg13g2_buf_1 u_buf7   (.A(s_ovf), .X(ovf));
    // second counter bit, 2x drive: counts the first bit's carry, shifts its Q in (mode = 1)
    wire c2_q, c2_co;
    gt_cntsh_2   u_cnt2   (.CLK(gclk), .RESET_B(rst_n), .MODE(mode), .T(cn_co), .SI(cn_q), .Q(c2_q), .CO(c2_co));
    sg13g2_buf_1 u_buf9   (.A(c2_q), .X(c2q));
    sg13g2_buf_1 u_buf10  (.A(c2_co), .X(c2o));
    // Gray-code bit: toggles on en, shifts the second bit in (mode = 1), carry in from it;
    // its two carry outputs leave through one kit xor
    wire g_q, g_to, g_ao, g_x;
    gt_grayb_1   u_gray   (.CLK(gclk), .RESET_B(rst_n), .MODE(mode), .T(en), .SI(c2_q), .AI(c2_co),
                           .Q(g_q), .TO(g_to), .AO(g_ao));
    sg13g2_buf_1 u_buf11  (.A(g_q), .X(gq));
    sg13g2_xor2_1 u_xor2  (.A(g_to), .B(g_ao), .X(g_x));
    sg13g2_buf_1 u_buf12  (.A(g_x), .X(gx));
    // hardened trim latch (double height, VSS-VDD-VSS: placed on an N row, the FS row above)
    // holds q2 while gate = 0
    wire dq;
    gt_cfglatd_1 u_latd   (.D(q2), .GATE(gate), .Q(dq));
    sg13g2_buf_1 u_buf8   (.A(dq), .X(hdq));
endmodule
