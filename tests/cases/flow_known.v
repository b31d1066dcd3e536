// a small routed netlist in the form that OpenROAD writes
module lesvia_testctl (inject,
    inject_b,
    settle,
    settle_b,
    settle_pin,
    short,
    short_b,
    test_inject,
    test_short);
 output inject;
 output inject_b;
 output settle;
 output settle_b;
 input settle_pin;
 output short;
 output short_b;
 input test_inject;
 input test_short;

 wire net1;
 wire net2;

 (* keep *) sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__nor2_1 _10_ (.A(test_short),
    .B(test_inject),
    .Y(short_b));
 sky130_fd_sc_hd__inv_1 _9_ (.A(short_b),
    .Y(short));
 sky130_fd_sc_hd__buf_2 _2_ (.A(test_inject),
    .X(inject));
 sky130_fd_sc_hd__inv_1 _3_ (.A(test_inject),
    .Y(inject_b));
 sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(test_inject));
 sky130_fd_sc_hd__and2_1 _4_ (.A(settle_pin),
    .B(net1),
    .X(settle));
 sky130_fd_sc_hd__conb_1 tie_1 (.HI(net1),
    .LO());
 sky130_fd_sc_hd__inv_1 _5_ (.A(settle_pin),
    .Y(settle_b));
 sky130_fd_sc_hd__fill_2 FILLER_0_1 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_3 ();
endmodule
