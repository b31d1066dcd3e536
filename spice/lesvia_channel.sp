* whole channel: core, output load, follower and test circuits
.subckt lesvia_channel vdd vss in_p in_n vref ibias out test_short test_inject test_in settle
xcore in_p in_n vref ibias vo vo xp xn cs tplate vbn settle_buffered settle_b vdd vss lesvia_core
xcload vo vref settle_buffered settle_b vdd vss lesvia_cload
xsf vo out ibias vdd vss lesvia_sf
xtestsw in_p in_n vref test_in tplate short short_b inject inject_b test_short test_inject settle vbn vdd vss lesvia_testsw
xtestctl test_short test_inject settle short short_b inject inject_b settle_buffered settle_b vdd vss lesvia_testctl
.ends lesvia_channel
