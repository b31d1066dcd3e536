`timescale 1ns/1ps

module lesvia_testctl_tb;

    logic test_short;
    logic test_inject;
    logic settle_pin;
    logic short;
    logic short_b;
    logic inject;
    logic inject_b;
    logic settle;
    logic settle_b;

    int checks = 0;
    int failures = 0;

    lesvia_testctl dut (.*);

    task automatic check(input string name, input logic actual, input logic expected);
        checks++;
        if ($isunknown(actual) || actual !== expected) begin
            failures++;
            $display("FAIL %s = %b, expected %b, with test_short %b test_inject %b settle %b",
                     name, actual, expected, test_short, test_inject, settle_pin);
        end
    endtask

    task automatic apply(input logic [2:0] pins);
        {test_short, test_inject, settle_pin} = pins;
        #10;
        check("short", short, test_short | test_inject);
        check("short_b", short_b, ~(test_short | test_inject));
        check("inject", inject, test_inject);
        check("inject_b", inject_b, ~test_inject);
        check("settle", settle, settle_pin);
        check("settle_b", settle_b, ~settle_pin);
    endtask

    // every pin combination, entered from every other one
    initial begin
        for (int from = 0; from < 8; from++) begin
            for (int to = 0; to < 8; to++) begin
                apply(3'(from));
                apply(3'(to));
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
