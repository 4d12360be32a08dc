// ----------------------------------------------------------------------
// ctrl.sv                 Clock phases, decision decode and drivers
// ----------------------------------------------------------------------
module ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic DEC_HI,
    input  logic DEC_LO,
    output logic P1,
    output logic P1B,
    output logic P1E,
    output logic P1EB,
    output logic P2,
    output logic P2B,
    output logic SELP,
    output logic SELPB,
    output logic SELZ,
    output logic SELZB,
    output logic SELN,
    output logic SELNB
);

    logic clock_0, clock_0a, clock_1, clock_1a, clock_2;
    logic phase_1_n, phase_1e_n, phase_2;
    logic plus, zero, minus;
    logic plus_mid, zero_mid, minus_mid;
    logic plus_late, zero_late, minus_late;
    logic select_plus, select_zero, select_minus;

    // reset forces the clock high, so phi1 holds
    sg13g2_nand2b_1 u_clock_gate (.A_N(CLK), .B(RST_N), .Y(clock_0));

    // Each tap is two dlygate4sd3 cells. The routed flow must keep every gap
    // above 0.3 ns at the fast Liberty corner, where a dlygate4sd2 in the tap
    // left only 10 ps of margin, and the cells slow down about 2.3 times
    // towards the slow corner, so change no cell here without a flow run.
    sg13g2_dlygate4sd3_1 u_delay_1a (.A(clock_0),  .X(clock_0a));
    sg13g2_dlygate4sd3_1 u_delay_1b (.A(clock_0a), .X(clock_1));
    sg13g2_dlygate4sd3_1 u_delay_2a (.A(clock_1),  .X(clock_1a));
    sg13g2_dlygate4sd3_1 u_delay_2b (.A(clock_1a), .X(clock_2));

    // Phi2 ends one tap after CLK rises, so that a next stage clocked by the
    // inverted CLK has opened its sampling switch while this loop is closed.
    // Phi1 starts one tap later, and phi1e leads phi1 by one tap at its end.
    sg13g2_nand2_1  u_phase_1e (.A(clock_0), .B(clock_2), .Y(phase_1e_n));
    sg13g2_nand2_1  u_phase_1  (.A(clock_1), .B(clock_2), .Y(phase_1_n));
    sg13g2_nor2_1   u_phase_2  (.A(clock_1), .B(clock_2), .Y(phase_2));

    // decision decode
    assign plus  =  DEC_HI &  DEC_LO;
    assign minus = ~DEC_HI & ~DEC_LO;
    assign zero  =  DEC_HI ^  DEC_LO;

    // A select rises only after its decode has been stable for two delay
    // cells and falls at once, so a changed decision breaks before it makes
    // and decode glitches never reach a reference switch. One dlygate4sd3
    // gives only 0.19 ns of break at the fast corner, against 0.3 ns.
    sg13g2_dlygate4sd3_1 u_delay_plus_a  (.A(plus),        .X(plus_mid));
    sg13g2_dlygate4sd3_1 u_delay_plus_b  (.A(plus_mid),    .X(plus_late));
    sg13g2_dlygate4sd3_1 u_delay_zero_a  (.A(zero),        .X(zero_mid));
    sg13g2_dlygate4sd3_1 u_delay_zero_b  (.A(zero_mid),    .X(zero_late));
    sg13g2_dlygate4sd3_1 u_delay_minus_a (.A(minus),       .X(minus_mid));
    sg13g2_dlygate4sd3_1 u_delay_minus_b (.A(minus_mid),   .X(minus_late));

    assign select_plus  = phase_2 & plus  & plus_late;
    assign select_zero  = phase_2 & zero  & zero_late;
    assign select_minus = phase_2 & minus & minus_late;

    // switch drivers
    sg13g2_inv_8 u_drive_p1    (.A(phase_1_n),    .Y(P1));
    sg13g2_buf_8 u_drive_p1b   (.A(phase_1_n),    .X(P1B));
    sg13g2_inv_8 u_drive_p1e   (.A(phase_1e_n),   .Y(P1E));
    sg13g2_buf_8 u_drive_p1eb  (.A(phase_1e_n),   .X(P1EB));
    sg13g2_buf_8 u_drive_p2    (.A(phase_2),      .X(P2));
    sg13g2_inv_8 u_drive_p2b   (.A(phase_2),      .Y(P2B));
    sg13g2_buf_8 u_drive_selp  (.A(select_plus),  .X(SELP));
    sg13g2_inv_8 u_drive_selpb (.A(select_plus),  .Y(SELPB));
    sg13g2_buf_8 u_drive_selz  (.A(select_zero),  .X(SELZ));
    sg13g2_inv_8 u_drive_selzb (.A(select_zero),  .Y(SELZB));
    sg13g2_buf_8 u_drive_seln  (.A(select_minus), .X(SELN));
    sg13g2_inv_8 u_drive_selnb (.A(select_minus), .Y(SELNB));

endmodule
