`timescale 1ns/1ps

module lesvia_testctl_reset_tb;

    // pins as on chip, each with its weak pull-down and undriven at power-up
    logic short_drive = 1'bz;
    logic inject_drive = 1'bz;
    logic settle_drive = 1'bz;

    wire test_short;
    wire test_inject;
    wire settle_pin;

    assign test_short = short_drive;
    assign test_inject = inject_drive;
    assign settle_pin = settle_drive;

    pulldown (test_short);
    pulldown (test_inject);
    pulldown (settle_pin);

    logic short;
    logic short_b;
    logic inject;
    logic inject_b;
    logic settle;
    logic settle_b;

    // Icarus 13 finds a concatenation of variables unknown even when every bit is known, so the
    // outputs are gathered on a wire first
    wire [5:0] gates = {short, short_b, inject, inject_b, settle, settle_b};

    int checks = 0;
    int failures = 0;

    lesvia_testctl dut (.*);

    // no output unknown at any sample after power-up
    initial begin
        #0.5;
        forever begin
            checks++;
            if ($isunknown(gates)) begin
                failures++;
                $display("FAIL unknown output at %t: short %b short_b %b inject %b inject_b %b settle %b settle_b %b",
                         $realtime, short, short_b, inject, inject_b, settle, settle_b);
            end
            #1;
        end
    end

    task automatic check_mode(input string step, input logic short_expected,
                              input logic inject_expected, input logic settle_expected);
        checks++;
        if (gates !== {short_expected, ~short_expected, inject_expected, ~inject_expected,
                       settle_expected, ~settle_expected}) begin
            failures++;
            $display("FAIL %s at %t: short %b short_b %b inject %b inject_b %b settle %b settle_b %b",
                     step, $realtime, short, short_b, inject, inject_b, settle, settle_b);
        end
    endtask

    task automatic check_pins_low(input string step);
        checks++;
        if ({test_short, test_inject, settle_pin} !== 3'b000) begin
            failures++;
            $display("FAIL %s at %t: open pins read test_short %b test_inject %b settle %b",
                     step, $realtime, test_short, test_inject, settle_pin);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // open pins from power-up
        #20;
        check_pins_low("power-up");
        check_mode("power-up", 0, 0, 0);

        // each pin driven high, then released
        short_drive = 1;
        #20 check_mode("test_short high", 1, 0, 0);
        short_drive = 1'bz;
        #20 check_pins_low("test_short released");
        check_mode("test_short released", 0, 0, 0);

        inject_drive = 1;
        #20 check_mode("test_inject high", 1, 1, 0);
        inject_drive = 1'bz;
        #20 check_pins_low("test_inject released");
        check_mode("test_inject released", 0, 0, 0);

        settle_drive = 1;
        #20 check_mode("settle high", 0, 0, 1);
        settle_drive = 1'bz;
        #20 check_pins_low("settle released");
        check_mode("settle released", 0, 0, 0);

        // settle pulse after power-up, then a step test handed over from short to inject
        settle_drive = 1;
        #20 check_mode("settle pulse", 0, 0, 1);
        settle_drive = 0;
        #20 check_mode("settle driven low", 0, 0, 0);
        short_drive = 1;
        #20 check_mode("short", 1, 0, 0);
        inject_drive = 1;
        #20 check_mode("short and inject", 1, 1, 0);
        short_drive = 0;
        #20 check_mode("inject", 1, 1, 0);
        inject_drive = 0;
        #20 check_mode("all driven low", 0, 0, 0);

        // tester disconnected
        short_drive = 1'bz;
        inject_drive = 1'bz;
        settle_drive = 1'bz;
        #20 check_pins_low("tester disconnected");
        check_mode("tester disconnected", 0, 0, 0);

        #0.25;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
