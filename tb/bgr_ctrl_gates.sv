// Vector ports around the Yosys netlist of bgr_ctrl, whose ports are split into bits

module bgr_ctrl_gates (
    input  logic [6:0] trim,
    input  logic       range_sel,
    input  logic       load,
    input  logic       rst_n,
    input  logic       por_n,
    output wire  [6:0] th,
    output wire  [3:0] bn,
    output wire        rng
);

    bgr_ctrl netlist (
        .\trim[0] (trim[0]),
        .\trim[1] (trim[1]),
        .\trim[2] (trim[2]),
        .\trim[3] (trim[3]),
        .\trim[4] (trim[4]),
        .\trim[5] (trim[5]),
        .\trim[6] (trim[6]),
        .range_sel(range_sel),
        .load(load),
        .rst_n(rst_n),
        .por_n(por_n),
        .\th[0] (th[0]),
        .\th[1] (th[1]),
        .\th[2] (th[2]),
        .\th[3] (th[3]),
        .\th[4] (th[4]),
        .\th[5] (th[5]),
        .\th[6] (th[6]),
        .\bn[0] (bn[0]),
        .\bn[1] (bn[1]),
        .\bn[2] (bn[2]),
        .\bn[3] (bn[3]),
        .rng(rng)
    );

endmodule
