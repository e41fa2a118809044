// Real-number model of Pesra around the control logic as built. The staircase integrator, the
// sample-and-hold and the comparator are written as their equations, in volts, and pesra_ctrl
// runs them exactly as it runs the transistors. The parameters come from block simulations at
// one corner, read from +model_params=FILE; without that file the model is the nominal design
// with an ideal OTA and comparator.

`timescale 1ns / 1ps

module pesra_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       range,
    input  logic [3:0] trim,
    input  real        vin,
    input  real        vrefs,
    output logic [7:0] code,
    output logic       valid,
    output logic       error,
    output logic       busy,
    output real        fraction
);

    localparam int CF_UNITS = 497;
    localparam int UNITS_PER_CODE = 2;
    localparam int BENCH_STEPS = 64;
    localparam int GAIN_POINTS = 32;
    localparam int STROBE_POINTS = 512;

    // The strobe resolves 300 ns into the high half, and a step lands 100 ns into the low half.
    localparam real STROBE_DELAY = 300.0;
    localparam real STEP_DELAY = 100.0;

    logic comp = 1'b0;
    logic sh_top_b, sel_vin, sel_vin_b, sel_vrefs, sel_vrefs_b, sh_ramp, sh_ramp_b;
    logic int_rst, int_rst_b, ramp_en, comp_en, range_q, range_qb;
    logic [3:0] trim_q, trim_qb;

    pesra_ctrl ctrl (
        .clk, .rst_n, .start, .range, .trim, .comp,
        .code, .valid, .error, .busy,
        .sh_top_b, .sel_vin, .sel_vin_b, .sel_vrefs, .sel_vrefs_b, .sh_ramp, .sh_ramp_b,
        .int_rst, .int_rst_b, .ramp_en, .comp_en,
        .range_q, .range_qb, .trim_q, .trim_qb
    );

    // parameters of the corner
    real vref = 0.5;
    real vbase = 0.2;
    int trim_measured = 8;
    real step_measured[2] = '{0.25 / 256, 0.5 / 256};
    real comparator_offset = 0.0;
    real gain_vout[GAIN_POINTS];
    real gain_db[GAIN_POINTS];
    int gain_count = 0;

    // error of ramp - vbase at the strobe against its settled value, by range and settled level
    real strobe_level[2][STROBE_POINTS];
    real strobe_error[2][STROBE_POINTS];
    int strobe_count[2] = '{0, 0};

    // Vref Cs/CF at the measured trim code, solved so that the model's own mean over the ramp
    // bench's 64 steps equals the measured mean step
    real ideal_step[2];

    // OTA DC gain, interpolated in dB against the output, held flat beyond the table
    function automatic real ota_gain(input real vout);
        real db;
        if (gain_count == 0) return 1.0e9;
        if (vout <= gain_vout[0]) db = gain_db[0];
        else if (vout >= gain_vout[gain_count - 1]) db = gain_db[gain_count - 1];
        else
            for (int i = 1; i < gain_count; i++)
                if (vout < gain_vout[i]) begin
                    db = gain_db[i - 1] + (gain_db[i] - gain_db[i - 1])
                         * (vout - gain_vout[i - 1]) / (gain_vout[i] - gain_vout[i - 1]);
                    break;
                end
        return 10.0 ** (db / 20.0);
    endfunction

    // One step of a stray-insensitive integrator with finite gain A: the virtual ground sits
    // u/A below vbase, so each transfer leaks k u / A, and the charge shares as 1 + (1 + k)/A.
    function automatic real step_at(input real ideal, input real u);
        real k, gain;
        k = ideal / vref;
        gain = ota_gain(vbase + u);
        return (ideal - k * u / gain) / (1.0 + (1.0 + k) / gain);
    endfunction

    // strobe error, interpolated against the level above vbase, held flat beyond the table
    function automatic real strobe_error_at(input logic coarse, input real u);
        int n;
        n = strobe_count[coarse];
        if (n == 0) return 0.0;
        if (u <= strobe_level[coarse][0]) return strobe_error[coarse][0];
        if (u >= strobe_level[coarse][n - 1]) return strobe_error[coarse][n - 1];
        for (int i = 1; i < n; i++)
            if (u < strobe_level[coarse][i])
                return strobe_error[coarse][i - 1] + (strobe_error[coarse][i] - strobe_error[coarse][i - 1])
                       * (u - strobe_level[coarse][i - 1]) / (strobe_level[coarse][i] - strobe_level[coarse][i - 1]);
        return strobe_error[coarse][n - 1];
    endfunction

    function automatic real bench_mean(input real ideal);
        real u;
        u = 0.0;
        repeat (BENCH_STEPS) u += step_at(ideal, u);
        return u / BENCH_STEPS;
    endfunction

    // a trim code moves CF alone
    function automatic real ideal_at(input logic coarse, input logic [3:0] code_trim);
        return ideal_step[coarse] * (CF_UNITS + UNITS_PER_CODE * trim_measured)
               / (CF_UNITS + UNITS_PER_CODE * code_trim);
    endfunction

    task automatic read_parameters(input string path);
        int file, fields, band;
        string line, name;
        real first, second, third;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "pesra_model: can't open %s", path);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            fields = $sscanf(line, "%s %f %f %f", name, first, second, third);
            if (fields < 2 || name.substr(0, 0) == "#") continue;
            // Icarus can't take a case statement on strings
            if (name == "vref") vref = first;
            else if (name == "vbase") vbase = first;
            else if (name == "trim_code") trim_measured = $rtoi(first);
            else if (name == "step_025") step_measured[0] = first;
            else if (name == "step_050") step_measured[1] = first;
            else if (name == "strobe_error") begin
                if (fields != 4) $fatal(1, "pesra_model: strobe_error needs a range, a level and an error: %s", line);
                band = $rtoi(first);
                if (band != 0 && band != 1) $fatal(1, "pesra_model: strobe_error range must be 0 or 1: %s", line);
                if (strobe_count[band] == STROBE_POINTS)
                    $fatal(1, "pesra_model: more than %0d strobe errors in range %0d", STROBE_POINTS, band);
                if (strobe_count[band] > 0 && second <= strobe_level[band][strobe_count[band] - 1])
                    $fatal(1, "pesra_model: strobe levels must rise: %s", line);
                strobe_level[band][strobe_count[band]] = second;
                strobe_error[band][strobe_count[band]] = third;
                strobe_count[band]++;
            end
            else if (name == "comparator_offset") comparator_offset = first;
            else if (name == "ota_gain") begin
                if (fields != 3) $fatal(1, "pesra_model: ota_gain needs an output and a gain: %s", line);
                if (gain_count == GAIN_POINTS) $fatal(1, "pesra_model: more than %0d gain points", GAIN_POINTS);
                if (gain_count > 0 && first <= gain_vout[gain_count - 1])
                    $fatal(1, "pesra_model: gain points must rise in output: %s", line);
                gain_vout[gain_count] = first;
                gain_db[gain_count] = second;
                gain_count++;
            end else $fatal(1, "pesra_model: unknown parameter %s in %s", name, path);
        end
        $fclose(file);
    endtask

    initial begin
        string path;
        if ($value$plusargs("model_params=%s", path)) read_parameters(path);
        for (int r = 0; r < 2; r++) begin
            ideal_step[r] = step_measured[r];
            repeat (20) ideal_step[r] *= step_measured[r] / bench_mean(ideal_step[r]);
        end
    end

    // analog state
    real ramp = 0.0;
    real held = 0.0;
    logic held_signal = 1'b0;
    int strobe_index = 0;
    real residue_before = 0.0;
    real reference_crossing = 0.0;
    logic reference_tripped = 1'b0;

    initial fraction = 0.0;

    // strobe: the sample-and-hold tracks while its top plates are on vcm, and the comparator
    // sees the ramp with what is left of the phi1 kick at its level
    always @(posedge clk) begin
        real seen, now;
        #STROBE_DELAY;
        if (int_rst) ramp = vbase;
        if (!sh_top_b && sel_vin) begin
            held = vin;
            held_signal = 1'b1;
        end
        if (!sh_top_b && sel_vrefs) begin
            held = vrefs;
            held_signal = 1'b0;
        end
        if (!comp_en) strobe_index = 0;
        else begin
            seen = ramp + strobe_error_at(range_q, ramp - vbase);
            now = seen - held;
            comp = now > comparator_offset;
            if (comp) begin
                if (!held_signal) begin
                    reference_crossing = strobe_index == 0 ? 0.0
                                         : strobe_index - now / (now - residue_before);
                    reference_tripped = 1'b1;
                end else if (reference_tripped)
                    fraction = (strobe_index == 0 ? 0.0 : strobe_index - now / (now - residue_before))
                               - reference_crossing;
            end
            residue_before = now;
            strobe_index++;
        end
    end

    always @(negedge clk) begin
        #STEP_DELAY;
        if (ramp_en && !int_rst) ramp += step_at(ideal_at(range_q, trim_q), ramp - vbase);
    end

    // a signal ramp that never trips leaves the integer code
    always @(posedge valid or posedge error) begin
        if (error || !comp) fraction = code;
        reference_tripped = 1'b0;
    end

endmodule
