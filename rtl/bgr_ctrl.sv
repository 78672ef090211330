// Trim decoder and hold latches of the bandgap's R_PTAT ladder.
// TRIM[6:4] becomes seven thermometer lines of 16 LSB and TRIM[3:0] passes through as the
// binary lines, with 1 meaning that a segment stays in circuit. The decoded lines and the range
// bit sit in latches that are transparent while load is high and hold while it is low.
// Either reset input low forces code 64 on the 0.6 V range, whatever load does.

module bgr_ctrl (
    input  logic [6:0] trim,
    input  logic       range_sel,
    input  logic       load,
    input  logic       rst_n,
    input  logic       por_n,
    output logic [6:0] th,
    output logic [3:0] bn,
    output logic       rng
);

    localparam logic [6:0] TH_RESET = 7'b0001111;

    logic       reset_n;
    logic [6:0] th_next;

    assign reset_n = rst_n & por_n;

    // thermometer decode
    always_comb begin
        for (int k = 0; k < 7; k++)
            th_next[k] = (k < trim[6:4]);
    end

    // hold latches
    always_latch begin
        if (!reset_n) begin
            th  <= TH_RESET;
            bn  <= '0;
            rng <= 1'b1;
        end else if (load) begin
            th  <= th_next;
            bn  <= trim[3:0];
            rng <= range_sel;
        end
    end

endmodule
