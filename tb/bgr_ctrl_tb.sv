// Self-checking testbench of bgr_ctrl, on the RTL or (with GATES defined) on the Yosys netlist

`timescale 1ns / 1ps

module bgr_ctrl_tb;

    localparam logic [6:0] TH_RESET = 7'b0001111;
    localparam int REPORTED = 20;

    logic [6:0] trim = '0;
    logic       range_sel = 1'b0;
    logic       load = 1'b0;
    logic       rst_n = 1'b0;
    logic       por_n = 1'b0;
    wire  [6:0] th;
    wire  [3:0] bn;
    wire        rng;

`ifdef GATES
    bgr_ctrl_gates dut (.*);
`else
    bgr_ctrl dut (.*);
`endif

    // reference model, advanced by each step of the stimulus
    logic [6:0] model_th = 'x;
    logic [3:0] model_bn = 'x;
    logic       model_rng = 1'bx;

    int checks = 0;
    int failures = 0;

    function automatic logic [6:0] thermometer(input logic [2:0] msb);
        thermometer = 7'((8'd1 << msb) - 8'd1);
    endfunction

    // Each step changes the inputs at once, advances the model and checks every output.
    // LOAD never falls in the same step as TRIM or a reset release changes, so that no
    // step races a closing latch.
    task automatic step(input logic [6:0] next_trim, input logic next_range, input logic next_load,
                        input logic next_rst_n, input logic next_por_n, input string what);
        trim = next_trim;
        range_sel = next_range;
        load = next_load;
        rst_n = next_rst_n;
        por_n = next_por_n;

        if (!(next_rst_n && next_por_n)) begin
            model_th = TH_RESET;
            model_bn = 4'd0;
            model_rng = 1'b1;
        end else if (next_load) begin
            model_th = thermometer(next_trim[6:4]);
            model_bn = next_trim[3:0];
            model_rng = next_range;
        end

        #10;
        checks++;
        if ({th, bn, rng} !== {model_th, model_bn, model_rng}) begin
            failures++;
            if (failures <= REPORTED)
                $display("FAIL %s: trim %3d range %b load %b rst_n %b por_n %b: th %b bn %b rng %b, expected th %b bn %b rng %b",
                         what, trim, range_sel, load, rst_n, por_n, th, bn, rng, model_th, model_bn, model_rng);
        end
    endtask

    // hold a code: load it, close the latches, then move the inputs
    task automatic load_code(input logic [6:0] code, input logic range_value);
        step(code, range_value, 1'b1, 1'b1, 1'b1, "load");
        step(code, range_value, 1'b0, 1'b1, 1'b1, "close");
    endtask

    // reset pins in every order, with LOAD held at one level
    task automatic reset_sequence(input int assert_order, input int release_order, input logic load_level);
        logic [6:0] code;
        string label;
        code = 7'd83;
        label = $sformatf("reset, assert order %0d, release order %0d, load %b", assert_order, release_order, load_level);

        load_code(7'd42, 1'b0);
        if (load_level)
            step(code, 1'b0, 1'b1, 1'b1, 1'b1, {label, ", open"});

        case (assert_order)
            0: begin
                step(code, 1'b0, load_level, 1'b0, 1'b1, {label, ", rst_n asserted"});
                step(code, 1'b0, load_level, 1'b0, 1'b0, {label, ", por_n asserted"});
            end
            1: begin
                step(code, 1'b0, load_level, 1'b1, 1'b0, {label, ", por_n asserted"});
                step(code, 1'b0, load_level, 1'b0, 1'b0, {label, ", rst_n asserted"});
            end
            default:
                step(code, 1'b0, load_level, 1'b0, 1'b0, {label, ", both asserted"});
        endcase

        // inputs move under reset
        step(~code, 1'b0, load_level, 1'b0, 1'b0, {label, ", trim moved"});
        step(code, 1'b0, load_level, 1'b0, 1'b0, {label, ", trim back"});

        case (release_order)
            0: begin
                step(code, 1'b0, load_level, 1'b1, 1'b0, {label, ", rst_n released"});
                step(code, 1'b0, load_level, 1'b1, 1'b1, {label, ", por_n released"});
            end
            1: begin
                step(code, 1'b0, load_level, 1'b0, 1'b1, {label, ", por_n released"});
                step(code, 1'b0, load_level, 1'b1, 1'b1, {label, ", rst_n released"});
            end
            default:
                step(code, 1'b0, load_level, 1'b1, 1'b1, {label, ", both released"});
        endcase

        // after release: holds the reset code with LOAD low, then loads
        step(~code, 1'b0, load_level, 1'b1, 1'b1, {label, ", trim moved after release"});
        step(code, 1'b0, 1'b1, 1'b1, 1'b1, {label, ", load after release"});
        step(code, 1'b0, 1'b0, 1'b1, 1'b1, {label, ", close after release"});
    endtask

    initial begin
        // power-up with both resets asserted
        step(7'd0, 1'b0, 1'b0, 1'b0, 1'b0, "power-up, both asserted");
        step(7'd127, 1'b0, 1'b1, 1'b0, 1'b0, "power-up, load under reset");
        step(7'd127, 1'b0, 1'b0, 1'b0, 1'b0, "power-up, load closed");
        step(7'd127, 1'b0, 1'b0, 1'b1, 1'b1, "power-up, both released");

        // every order of assertion and release, with LOAD low and high
        for (int load_level = 0; load_level < 2; load_level++)
            for (int assert_order = 0; assert_order < 3; assert_order++)
                for (int release_order = 0; release_order < 3; release_order++)
                    reset_sequence(assert_order, release_order, load_level[0]);

        // each reset pin alone, pulsed
        load_code(7'd99, 1'b0);
        step(7'd99, 1'b0, 1'b0, 1'b0, 1'b1, "rst_n pulse, asserted");
        step(7'd99, 1'b0, 1'b0, 1'b1, 1'b1, "rst_n pulse, released");
        load_code(7'd99, 1'b0);
        step(7'd99, 1'b0, 1'b0, 1'b1, 1'b0, "por_n pulse, asserted");
        step(7'd99, 1'b0, 1'b0, 1'b1, 1'b1, "por_n pulse, released");

        // every code with LOAD high: the latches follow
        for (int code = 0; code < 128; code++)
            step(7'(code), ^code[6:0], 1'b1, 1'b1, 1'b1, $sformatf("code %0d, load high", code));

        // every code with LOAD low: loaded, then held while the inputs move
        for (int code = 0; code < 128; code++) begin
            load_code(7'(code), code[3]);
            step(~7'(code), ~code[3], 1'b0, 1'b1, 1'b1, $sformatf("code %0d held", code));
        end

        // a code held while TRIM walks through every code
        load_code(7'd64, 1'b0);
        for (int code = 0; code < 128; code++)
            step(7'(code), code[0], 1'b0, 1'b1, 1'b1, $sformatf("code 64 held, trim at %0d", code));

        // range bit on its own
        step(7'd64, 1'b0, 1'b1, 1'b1, 1'b1, "range 0, load high");
        step(7'd64, 1'b1, 1'b1, 1'b1, 1'b1, "range 1, load high");
        step(7'd64, 1'b1, 1'b0, 1'b1, 1'b1, "range 1, closed");
        step(7'd64, 1'b0, 1'b0, 1'b1, 1'b1, "range 1 held");
        step(7'd64, 1'b0, 1'b1, 1'b1, 1'b1, "range 0 loaded");
        step(7'd64, 1'b0, 1'b0, 1'b1, 1'b1, "range 0, closed");
        step(7'd64, 1'b1, 1'b0, 1'b1, 1'b1, "range 0 held");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
