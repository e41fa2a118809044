// pesra_ctrl with one input and one output vector for d_cosim

// d_cosim gives its first listed node the vector's top bit, so each concatenation below
// follows the node order of the pesra_logic subcircuit. The outputs that idle high leave
// inverted, because d_cosim holds every output at 0 until the model first runs, and an
// inverter in the subcircuit turns them back.
module pesra_ctrl_cosim (
    input  logic [8:0]  inputs,
    output logic [31:0] outputs
);

    logic clk, rst_n, start, range, comp;
    logic [3:0] trim;
    logic [7:0] code;
    logic valid, error, busy;
    logic sh_top_b, sel_vin, sel_vin_b, sel_vrefs, sel_vrefs_b, sh_ramp, sh_ramp_b;
    logic int_rst, int_rst_b, ramp_en, comp_en;
    logic range_q, range_qb;
    logic [3:0] trim_q, trim_qb;

    assign {clk, rst_n, start, range, trim[0], trim[1], trim[2], trim[3], comp} = inputs;

    assign outputs = {
        code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7],
        valid, error, busy,
        sh_top_b, sel_vin, !sel_vin_b, !sel_vrefs, sel_vrefs_b, sh_ramp, !sh_ramp_b,
        !int_rst, int_rst_b, ramp_en, comp_en,
        range_q, !range_qb,
        trim_q[0], trim_q[1], trim_q[2], trim_q[3],
        !trim_qb[0], !trim_qb[1], !trim_qb[2], !trim_qb[3]
    };

    pesra_ctrl control (.*);

endmodule
