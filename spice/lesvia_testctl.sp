.subckt lesvia_testctl test_short test_inject settle_pin short short_b inject inject_b settle settle_b vdd vss

* short = test_short or test_inject
xshortb test_short test_inject vss vss vdd vdd short_b sky130_fd_sc_hd__nor2_1
xshort short_b vss vss vdd vdd short sky130_fd_sc_hd__inv_1

* inject = test_inject
xinjectb test_inject vss vss vdd vdd inject_b sky130_fd_sc_hd__inv_1
xinject inject_b vss vss vdd vdd inject sky130_fd_sc_hd__inv_1

* settle = settle_pin, buffered
xsettleb settle_pin vss vss vdd vdd settle_b sky130_fd_sc_hd__inv_1
xsettle settle_b vss vss vdd vdd settle sky130_fd_sc_hd__inv_1

.ends lesvia_testctl
