// Reset test of pesra_ctrl: no output may be unknown in reset or after its release

`timescale 1ns / 1ps

module pesra_ctrl_reset_tb;

    localparam int RESET_CLOCKS = 3;
    localparam int CLOCKS_AFTER_RELEASE = 4;
    localparam int OUTPUT_BITS = 32;
    localparam int STDERR = 32'h8000_0002;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic range_pin = 1'b1;
    logic [3:0] trim = 4'b0110;
    logic comp = 1'b0;

    logic [7:0] code;
    logic valid, error, busy;
    logic sh_top_b, sel_vin, sel_vin_b, sel_vrefs, sel_vrefs_b, sh_ramp, sh_ramp_b;
    logic int_rst, int_rst_b, ramp_en, comp_en;
    logic range_q, range_qb;
    logic [3:0] trim_q, trim_qb;

    pesra_ctrl dut (
        .clk, .rst_n, .start, .range(range_pin), .trim, .comp,
        .code, .valid, .error, .busy,
        .sh_top_b, .sel_vin, .sel_vin_b, .sel_vrefs, .sel_vrefs_b, .sh_ramp, .sh_ramp_b,
        .int_rst, .int_rst_b, .ramp_en, .comp_en,
        .range_q, .range_qb, .trim_q, .trim_qb
    );

    // output bits, most significant first
    logic [OUTPUT_BITS - 1:0] outputs;
    string names[OUTPUT_BITS];

    assign outputs = {code, valid, error, busy, sh_top_b, sel_vin, sel_vin_b, sel_vrefs, sel_vrefs_b,
                      sh_ramp, sh_ramp_b, int_rst, int_rst_b, ramp_en, comp_en,
                      range_q, range_qb, trim_q, trim_qb};

    initial begin
        for (int i = 0; i < 8; i++) names[OUTPUT_BITS - 1 - i] = $sformatf("code[%0d]", 7 - i);
        names[23] = "valid";
        names[22] = "error";
        names[21] = "busy";
        names[20] = "sh_top_b";
        names[19] = "sel_vin";
        names[18] = "sel_vin_b";
        names[17] = "sel_vrefs";
        names[16] = "sel_vrefs_b";
        names[15] = "sh_ramp";
        names[14] = "sh_ramp_b";
        names[13] = "int_rst";
        names[12] = "int_rst_b";
        names[11] = "ramp_en";
        names[10] = "comp_en";
        names[9] = "range_q";
        names[8] = "range_qb";
        for (int i = 0; i < 4; i++) begin
            names[4 + i] = $sformatf("trim_q[%0d]", i);
            names[i] = $sformatf("trim_qb[%0d]", i);
        end
    end

    // A bit counts once however many samples find it unknown.
    logic [OUTPUT_BITS - 1:0] unknown_seen = '0;

    task automatic sample(input string when);
        string unknown;

        unknown = "";
        for (int i = OUTPUT_BITS - 1; i >= 0; i--)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown = {unknown, " ", names[i]};
                unknown_seen[i] = 1'b1;
            end
        if (unknown != "") $fdisplay(STDERR, "unknown %s:%s", when, unknown);
    endtask

    // The clock is held low until reset has been sampled alone, so that no edge can mend a
    // flop that the reset leaves unknown.
    initial begin
        rst_n = 1'b0;
        #100;
        sample("in reset before the first clock");

        repeat (RESET_CLOCKS) begin
            #400 clk = 1'b1;
            #100 sample("in reset after a rising edge");
            #400 clk = 1'b0;
        end

        #100 rst_n = 1'b1;
        for (int k = 1; k <= CLOCKS_AFTER_RELEASE; k++) begin
            #400 clk = 1'b1;
            #100 sample($sformatf("at clock %0d after release", k));
            #400 clk = 1'b0;
            #100;
        end

        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish(0);
    end

endmodule
