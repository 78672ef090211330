// Reset test of the bgr_ctrl gate netlist: outputs must be known once a reset pin is asserted

`timescale 1ns / 1ps

module bgr_ctrl_reset_tb;

    localparam int CASES = 5;
    localparam int OUTPUTS = 12;

    // One netlist for each case, so that every power-up case starts from latches that have
    // never been written. The inputs start unknown as well.
    logic [6:0] trim [CASES];
    logic       range_sel [CASES];
    logic       load [CASES];
    logic       rst_n [CASES];
    logic       por_n [CASES];
    wire  [6:0] th [CASES];
    wire  [3:0] bn [CASES];
    wire        rng [CASES];

    for (genvar n = 0; n < CASES; n++) begin : cases
        bgr_ctrl_gates dut (
            .trim(trim[n]), .range_sel(range_sel[n]), .load(load[n]), .rst_n(rst_n[n]), .por_n(por_n[n]),
            .th(th[n]), .bn(bn[n]), .rng(rng[n])
        );
    end

    int checks = 0;
    int unknown_outputs = 0;
    int setup_errors = 0;

    function automatic int unknown_bits(input logic [OUTPUTS-1:0] outputs);
        unknown_bits = 0;
        for (int k = 0; k < OUTPUTS; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                unknown_bits++;
    endfunction

    task automatic check(input int n, input string what);
        int unknown;
        #10;
        checks++;
        unknown = unknown_bits({th[n], bn[n], rng[n]});
        unknown_outputs += unknown;
        if (unknown > 0)
            $display("UNKNOWN %s: %0d of %0d outputs, th %b bn %b rng %b", what, unknown, OUTPUTS, th[n], bn[n], rng[n]);
    endtask

    // A power-up case that begins with every output known tests nothing. A constant output
    // (a tie cell) is known from the start, so one unknown output is enough.
    task automatic expect_unknown(input int n, input string what);
        #10;
        if (unknown_bits({th[n], bn[n], rng[n]}) == 0) begin
            setup_errors++;
            $display("error: %s: outputs known before reset, th %b bn %b rng %b", what, th[n], bn[n], rng[n]);
        end
    endtask

    // with the reset held, every other input goes unknown
    task automatic inputs_unknown(input int n);
        trim[n] = 'x;
        range_sel[n] = 1'bx;
        load[n] = 1'bx;
    endtask

    task automatic from_power_up(input int n, input logic assert_rst, input logic assert_por, input string what);
        expect_unknown(n, what);
        if (assert_rst)
            rst_n[n] = 1'b0;
        if (assert_por)
            por_n[n] = 1'b0;
        check(n, {what, ", asserted"});

        // release with LOAD low: the reset code must stay
        load[n] = 1'b0;
        check(n, {what, ", load low"});
        rst_n[n] = 1'b1;
        por_n[n] = 1'b1;
        check(n, {what, ", released"});
        trim[n] = 7'd127;
        range_sel[n] = 1'b0;
        check(n, {what, ", trim moved"});
    endtask

    task automatic from_loaded(input int n, input logic assert_rst, input logic assert_por, input string what);
        trim[n] = 7'd91;
        range_sel[n] = 1'b0;
        rst_n[n] = 1'b1;
        por_n[n] = 1'b1;
        load[n] = 1'b1;
        #10;
        load[n] = 1'b0;
        #10;
        if (assert_rst)
            rst_n[n] = 1'b0;
        if (assert_por)
            por_n[n] = 1'b0;
        check(n, {what, ", asserted"});
        inputs_unknown(n);
        check(n, {what, ", inputs unknown"});
        load[n] = 1'b0;
        #10;
        rst_n[n] = 1'b1;
        por_n[n] = 1'b1;
        check(n, {what, ", released"});
    endtask

    initial begin
        from_power_up(0, 1'b1, 1'b0, "power-up, rst_n");
        from_power_up(1, 1'b0, 1'b1, "power-up, por_n");
        from_power_up(2, 1'b1, 1'b1, "power-up, both");
        from_loaded(3, 1'b1, 1'b0, "loaded, rst_n");
        from_loaded(4, 1'b0, 1'b1, "loaded, por_n");

        if (setup_errors != 0)
            $fatal(1, "%0d power-up cases started with every output known", setup_errors);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
