module lesvia_testctl (
    input  logic test_short,
    input  logic test_inject,
    input  logic settle_pin,
    output logic short,
    output logic short_b,
    output logic inject,
    output logic inject_b,
    output logic settle,
    output logic settle_b
);

    // inject also shorts the inputs, so the tester's step reaches only Ct
    assign short    = test_short | test_inject;
    assign short_b  = ~short;

    assign inject   = test_inject;
    assign inject_b = ~inject;

    assign settle   = settle_pin;
    assign settle_b = ~settle_pin;

endmodule
