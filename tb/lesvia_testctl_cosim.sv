`timescale 1ns/1ps

// d_cosim takes one input and one output vector, with the most significant bit on the first node
module lesvia_testctl_cosim (
    input  logic [2:0] pins,
    output logic [5:0] gates
);

    lesvia_testctl decoder (
        .test_short  (pins[2]),
        .test_inject (pins[1]),
        .settle_pin  (pins[0]),
        .short       (gates[5]),
        .short_b     (gates[4]),
        .inject      (gates[3]),
        .inject_b    (gates[2]),
        .settle      (gates[1]),
        .settle_b    (gates[0])
    );

    // the runner looks for this line in ngspice's log as proof that Icarus was loaded
    initial $display("lesvia_testctl_cosim started");

endmodule
