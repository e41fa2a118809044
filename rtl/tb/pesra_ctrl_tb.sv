// Self-checking testbench of pesra_ctrl inside the real-number model

`timescale 1ns / 1ps

module pesra_ctrl_tb;

    // Expected codes and ramp lengths are worked out from the input voltages. Because each ramp
    // quantises its own crossing, a code may come out one count off (vin - vrefs)/step rounded
    // down, and a ramp one clock off its predicted length.
    localparam int TOLERANCE = 1;

    localparam real VBASE = 0.2;
    localparam int CF_UNITS = 497;
    localparam int TRIM_UNITS = 2;
    localparam int NOMINAL_TRIM = 8;
    localparam int WINDOW_MIN = 8;
    localparam int WINDOW_MAX_FINE = 144;
    localparam int WINDOW_MAX_COARSE = 72;
    localparam int SAMPLE_CLOCKS = 3;
    localparam int MAX_CLOCKS = 600;
    localparam int HOLD_CLOCKS = 4;
    localparam int STDERR = 32'h8000_0002;

    typedef enum logic [2:0] {IDLE, SAMPLE, HOLD, CONNECT, RELEASE, RAMP, ILLEGAL} phase_t;
    typedef enum {NONE, START_PULSE, START_HELD, RANGE_FLIP, TRIM_FLIP, RESET} disturbance_t;

    typedef struct packed {
        phase_t phase;
        logic signal_half;
        logic [15:0] clocks;
    } segment_t;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic range_pin = 1'b0;
    logic [3:0] trim = 4'(NOMINAL_TRIM);
    real vin = 0.3;
    real vrefs = 0.25;

    logic [7:0] code;
    logic valid, error, busy;
    real fraction;

    pesra_model dut (
        .clk, .rst_n, .start, .range(range_pin), .trim, .vin, .vrefs,
        .code, .valid, .error, .busy, .fraction
    );

    always #500 clk = ~clk;

    // failure count
    string case_name = "setup";
    int failures = 0;

    task automatic fail(input string reason);
        $fdisplay(STDERR, "FAIL %s: %s", case_name, reason);
        failures++;
    endtask

    // expected values from volts
    function automatic real lsb_of(input logic range_value);
        return (range_value ? 0.5 : 0.25) / 256.0;
    endfunction

    function automatic real step_of(input logic range_value, input int trim_value);
        return lsb_of(range_value) * (CF_UNITS + TRIM_UNITS * NOMINAL_TRIM) / (CF_UNITS + TRIM_UNITS * trim_value);
    endfunction

    // steps after which the ramp has passed the held level
    function automatic int trip_steps(input real level, input real step);
        if (level < VBASE) return 0;
        return $rtoi((level - VBASE) / step) + 1;
    endfunction

    function automatic int clamp_code(input real value);
        if (value < 0.0) return 0;
        if (value > 255.0) return 255;
        return $rtoi(value);
    endfunction

    function automatic int window_max(input logic range_value);
        return range_value ? WINDOW_MAX_COARSE : WINDOW_MAX_FINE;
    endfunction

    // The decision of a strobe is read at the clock's falling edge and acts at the next rising
    // edge, so a ramp that trips after n > 0 steps holds ramp_en for n + 1 clocks. A level at
    // or below the base trips at the release strobe and the ramp never starts.
    function automatic int ramp_clocks(input int steps);
        return steps == 0 ? 0 : steps + 1;
    endfunction

    function automatic string phase_name(input phase_t phase);
        case (phase)
            IDLE: return "idle";
            SAMPLE: return "sample";
            HOLD: return "hold";
            CONNECT: return "connect";
            RELEASE: return "release";
            RAMP: return "ramp";
            default: return "illegal";
        endcase
    endfunction

    // switch state decoded from the controls
    function automatic phase_t phase_of(input logic [7:0] controls);
        case (controls)
            8'b0001_0100: return IDLE;
            8'b1010_0100, 8'b1001_0100: return SAMPLE;
            8'b1110_0100, 8'b1101_0100: return HOLD;
            8'b1100_1100: return CONNECT;
            8'b1100_1001: return RELEASE;
            8'b1100_1011: return RAMP;
            default: return ILLEGAL;
        endcase
    endfunction

    function automatic logic [7:0] controls_seen();
        return {dut.ctrl.busy, dut.ctrl.sh_top_b, dut.ctrl.sel_vin, dut.ctrl.sel_vrefs,
                dut.ctrl.sh_ramp, dut.ctrl.int_rst, dut.ctrl.ramp_en, dut.ctrl.comp_en};
    endfunction

    task automatic check_complements();
        if (dut.ctrl.sel_vin_b !== !dut.ctrl.sel_vin || dut.ctrl.sel_vrefs_b !== !dut.ctrl.sel_vrefs
            || dut.ctrl.sh_ramp_b !== !dut.ctrl.sh_ramp || dut.ctrl.int_rst_b !== !dut.ctrl.int_rst
            || dut.ctrl.range_qb !== !dut.ctrl.range_q || dut.ctrl.trim_qb !== ~dut.ctrl.trim_q)
            fail($sformatf("%0d ns: a complement output differs from its pair", $time));
    endtask

    // Phase trace, taken 2 ns after every rising edge. The half of connect, release and ramp
    // is that of the sample before them, because sel_vin is off while the plate is on ramp.
    // Icarus has no queues of structs, so a trace holds segments as plain vectors.
    typedef logic [$bits(segment_t) - 1:0] segment_bits_t;

    segment_bits_t trace[$];
    logic half_seen = 1'b0;
    int monitored_clocks = 0;

    always @(posedge clk) begin : phase_monitor
        logic [7:0] controls;
        phase_t phase;
        segment_t last;

        #2;
        if (rst_n === 1'b1) begin
            controls = controls_seen();
            phase = phase_of(controls);
            if (phase == SAMPLE || phase == HOLD) half_seen = dut.ctrl.sel_vin;
            if (phase == ILLEGAL)
                fail($sformatf("%0d ns: controls %b match no row of the conversion table", $time, controls));
            check_complements();
            if (busy === 1'b1 && (valid !== 1'b0 || error !== 1'b0))
                fail($sformatf("%0d ns: valid %b error %b while busy", $time, valid, error));
            if (phase != IDLE) begin
                if (trace.size() > 0) last = trace[trace.size() - 1];
                if (trace.size() > 0 && last.phase == phase && last.signal_half == half_seen) begin
                    last.clocks++;
                    trace[trace.size() - 1] = last;
                end else
                    trace.push_back(segment(phase, half_seen, 1));
            end
            monitored_clocks++;
        end else
            half_seen = 1'b0;
    end

    segment_bits_t expected_trace[$];

    function automatic segment_t segment(input phase_t phase, input logic signal_half, input int clocks);
        segment_t result;

        result.phase = phase;
        result.signal_half = signal_half;
        result.clocks = 16'(clocks);
        return result;
    endfunction

    function automatic string describe_segment(input segment_t item);
        string half;

        half = "reference";
        if (item.signal_half) half = "signal";
        return $sformatf("%s %s %0d", phase_name(item.phase), half, item.clocks);
    endfunction

    function automatic string describe(input bit expected);
        string text;
        int count;

        text = "";
        count = expected ? expected_trace.size() : trace.size();
        for (int i = 0; i < count; i++) begin
            if (i > 0) text = {text, ", "};
            text = {text, describe_segment(expected ? expected_trace[i] : trace[i])};
        end
        if (count == 0) text = "nothing";
        return text;
    endfunction

    task automatic expect_half(input logic signal_half, input int ramp_length);
        expected_trace.push_back(segment(SAMPLE, signal_half, SAMPLE_CLOCKS));
        expected_trace.push_back(segment(HOLD, signal_half, 1));
        expected_trace.push_back(segment(CONNECT, signal_half, 1));
        expected_trace.push_back(segment(RELEASE, signal_half, 1));
        if (ramp_length > 0) expected_trace.push_back(segment(RAMP, signal_half, ramp_length));
    endtask

    function automatic bit traces_agree();
        segment_t seen, wanted;
        int difference;

        if (trace.size() != expected_trace.size()) return 0;
        foreach (trace[i]) begin
            seen = trace[i];
            wanted = expected_trace[i];
            if (seen.phase != wanted.phase || seen.signal_half != wanted.signal_half) return 0;
            difference = int'(seen.clocks) - int'(wanted.clocks);
            if (seen.phase == RAMP ? (difference > TOLERANCE || difference < -TOLERANCE) : difference != 0)
                return 0;
        end
        return 1;
    endfunction

    // idle outputs, as after a reset or between conversions
    task automatic check_idle(input string when, input logic [7:0] code_expected,
                              input logic valid_expected, input logic error_expected,
                              input logic range_expected, input logic [3:0] trim_expected);
        logic [7:0] controls;

        controls = controls_seen();
        check_complements();
        if (phase_of(controls) != IDLE)
            fail($sformatf("%s: controls %b, idle is 00010100", when, controls));
        if (valid !== valid_expected || error !== error_expected)
            fail($sformatf("%s: valid %b error %b, expected %b %b", when, valid, error, valid_expected, error_expected));
        if (code !== code_expected)
            fail($sformatf("%s: code %0d, expected %0d", when, code, code_expected));
        if (dut.ctrl.range_q !== range_expected || dut.ctrl.trim_q !== trim_expected)
            fail($sformatf("%s: range_q %b trim_q %0d, expected %b %0d", when, dut.ctrl.range_q,
                           dut.ctrl.trim_q, range_expected, trim_expected));
    endtask

    // One conversion from a start at the next rising edge, with an optional disturbance at
    // clock k of the conversion (clock 1 follows the start edge). A reset ends the task in
    // reset, so the caller releases it.
    task automatic convert(input string name, input logic range_value, input int trim_value,
                           input real vrefs_value, input real vin_value,
                           input disturbance_t disturbance = NONE, input int disturb_at = 0);
        real step, difference;
        int reference_steps, signal_steps, reference_length, signal_length, code_low, code_high, k;
        bit reference_ok;
        logic [7:0] code_done;
        logic valid_done, error_done;

        case_name = name;

        // prediction
        step = step_of(range_value, trim_value);
        reference_steps = trip_steps(vrefs_value, step);
        signal_steps = trip_steps(vin_value, step);
        reference_ok = reference_steps >= WINDOW_MIN && reference_steps <= window_max(range_value);
        difference = (vin_value - vrefs_value) / step;
        expected_trace.delete();
        if (reference_steps > window_max(range_value))
            reference_length = window_max(range_value) + 1;
        else
            reference_length = ramp_clocks(reference_steps);
        expect_half(1'b0, reference_length);
        if (reference_ok) begin
            signal_length = ramp_clocks(signal_steps > reference_steps + 255 ? reference_steps + 255 : signal_steps);
            expect_half(1'b1, signal_length);
            code_low = clamp_code($floor(difference) - TOLERANCE);
            code_high = clamp_code($floor(difference) + TOLERANCE);
        end

        // start
        @(negedge clk);
        vrefs = vrefs_value;
        vin = vin_value;
        range_pin = range_value;
        trim = 4'(trim_value);
        start = 1'b1;
        trace.delete();
        @(posedge clk);
        #3;
        if (disturbance != START_HELD) start = 1'b0;

        // conversion
        k = 1;
        while (busy === 1'b1 && k <= MAX_CLOCKS) begin
            if (dut.ctrl.range_q !== range_value || dut.ctrl.trim_q !== 4'(trim_value))
                fail($sformatf("clock %0d: range_q %b trim_q %0d, registered %b %0d", k,
                               dut.ctrl.range_q, dut.ctrl.trim_q, range_value, trim_value));
            if (k == disturb_at)
                case (disturbance)
                    START_PULSE: start = 1'b1;
                    RANGE_FLIP: range_pin = !range_value;
                    TRIM_FLIP: trim = ~4'(trim_value);
                    RESET: begin
                        #300;
                        rst_n = 1'b0;
                        #5;
                        check_idle("asserting reset", 8'd0, 1'b0, 1'b0, 1'b0, 4'd0);
                        if (busy !== 1'b0) fail($sformatf("busy %b in reset", busy));
                        @(posedge clk);
                        #3;
                        check_idle("in reset at a rising edge", 8'd0, 1'b0, 1'b0, 1'b0, 4'd0);
                        return;
                    end
                    default: ;
                endcase
            @(posedge clk);
            #3;
            if (disturbance == START_PULSE) start = 1'b0;
            k++;
        end
        start = 1'b0;
        if (k == 1) fail("busy did not rise after start");
        if (busy !== 1'b0) fail($sformatf("still busy after %0d clocks", MAX_CLOCKS));

        // sequence and result
        if (!traces_agree())
            fail($sformatf("sequence %s; expected %s", describe(1'b0), describe(1'b1)));
        if (reference_ok) begin
            if (valid !== 1'b1 || error !== 1'b0)
                fail($sformatf("valid %b error %b, expected a valid code", valid, error));
            else if ($isunknown(code) || int'(code) < code_low || int'(code) > code_high)
                fail($sformatf("code %0d, expected %0d to %0d (difference %.2f steps of %.4f mV)", code,
                               code_low, code_high, difference, step * 1.0e3));
            else if (difference > 1.0 && difference < 254.0
                     && (fraction > difference + TOLERANCE || fraction < difference - TOLERANCE))
                fail($sformatf("fraction %.3f, expected %.3f", fraction, difference));
        end else if (valid !== 1'b0 || error !== 1'b1 || code !== 8'd0)
            fail($sformatf("valid %b error %b code %0d, expected an error (reference %0d steps)",
                           valid, error, code, reference_steps));

        // result holds until the next start
        code_done = code;
        valid_done = valid;
        error_done = error;
        for (int hold = 1; hold <= HOLD_CLOCKS; hold++) begin
            check_idle($sformatf("clock %0d after done", hold), code_done, valid_done, error_done,
                       range_value, 4'(trim_value));
            @(posedge clk);
            #3;
        end
    endtask

    task automatic release_reset();
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #3;
    endtask

    // window edges, half a step from each end of the count window
    task automatic window_edges(input logic range_value);
        real step, low, high;
        string range_label;

        step = step_of(range_value, NOMINAL_TRIM);
        range_label = range_value ? "coarse" : "fine";
        low = VBASE + (WINDOW_MIN - 0.5) * step;
        high = VBASE + (window_max(range_value) - 0.5) * step;
        convert({"window_low_inside_", range_label}, range_value, NOMINAL_TRIM, low, low + 100.25 * step);
        convert({"window_low_outside_", range_label}, range_value, NOMINAL_TRIM, low - step, low + 100.25 * step);
        convert({"window_high_inside_", range_label}, range_value, NOMINAL_TRIM, high, high + 100.25 * step);
        convert({"window_high_outside_", range_label}, range_value, NOMINAL_TRIM, high + step, high + 100.25 * step);
    endtask

    initial begin
        #20000;
        case_name = "reset";
        check_idle("in reset before the first conversion", 8'd0, 1'b0, 1'b0, 1'b0, 4'd0);
        release_reset();
        check_idle("after reset", 8'd0, 1'b0, 1'b0, 1'b0, 4'd0);

        // ordinary conversions
        convert("fine_low", 0, 8, 0.25, 0.30);
        convert("fine_mid", 0, 8, 0.25, 0.375);
        convert("fine_high", 0, 8, 0.30, 0.53);
        convert("coarse_low", 1, 8, 0.25, 0.30);
        convert("coarse_mid", 1, 8, 0.28, 0.53);
        convert("coarse_high", 1, 8, 0.30, 0.78);
        convert("fine_code_one", 0, 8, 0.2509, 0.2509 + 1.5 * lsb_of(0));
        convert("fine_code_254", 0, 8, 0.2509, 0.2509 + 254.5 * lsb_of(0));
        convert("coarse_code_254", 1, 8, 0.2509, 0.2509 + 254.5 * lsb_of(1));

        // ranges in both orders
        convert("fine_then_coarse_fine", 0, 8, 0.27, 0.37);
        convert("fine_then_coarse_coarse", 1, 8, 0.27, 0.37);
        convert("coarse_then_fine_coarse", 1, 8, 0.27, 0.37);
        convert("coarse_then_fine_fine", 0, 8, 0.27, 0.37);

        // trim ends
        convert("fine_trim_0", 0, 0, 0.25, 0.45);
        convert("fine_trim_15", 0, 15, 0.25, 0.45);
        convert("coarse_trim_0", 1, 0, 0.25, 0.65);
        convert("coarse_trim_15", 1, 15, 0.25, 0.65);

        // clamps and time-outs
        convert("signal_below_reference", 0, 8, 0.30, 0.2805);
        convert("signal_at_reference", 1, 8, 0.2802, 0.2802);
        convert("signal_below_base", 1, 8, 0.28, 0.15);
        convert("fine_code_255", 0, 8, 0.2509, 0.2509 + 255.5 * lsb_of(0));
        convert("fine_signal_never_trips", 0, 8, 0.30, 0.62);
        convert("coarse_signal_never_trips", 1, 8, 0.25, 0.80);
        convert("fine_reference_never_trips", 0, 8, 0.80, 0.80);
        convert("coarse_reference_never_trips", 1, 8, 0.80, 0.30);
        convert("reference_below_base", 0, 8, 0.15, 0.30);
        window_edges(0);
        window_edges(1);

        // valid after an error, and an error after a valid code
        convert("valid_before_error", 1, 8, 0.27, 0.40);
        convert("error_after_valid", 1, 8, 0.45, 0.50);
        convert("valid_after_error", 0, 8, 0.27, 0.40);

        // start while busy
        convert("start_in_reference_sample", 0, 8, 0.26, 0.41, START_PULSE, 2);
        convert("start_in_reference_ramp", 1, 8, 0.26, 0.61, START_PULSE, 30);
        convert("start_in_signal_sample", 0, 8, 0.26, 0.41, START_PULSE, 70);
        convert("start_in_signal_ramp", 0, 8, 0.26, 0.41, START_PULSE, 150);
        convert("start_held_through", 1, 8, 0.26, 0.61, START_HELD);

        // pins moved mid-conversion
        convert("range_moves_in_sample", 0, 8, 0.26, 0.41, RANGE_FLIP, 1);
        convert("range_moves_in_reference_ramp", 0, 8, 0.26, 0.41, RANGE_FLIP, 40);
        convert("range_moves_in_signal_ramp", 1, 8, 0.26, 0.61, RANGE_FLIP, 60);
        convert("range_moves_before_fine_time_out", 0, 8, 0.80, 0.80, RANGE_FLIP, 20);
        convert("range_moves_before_coarse_time_out", 1, 8, 0.80, 0.80, RANGE_FLIP, 20);
        convert("trim_moves_in_sample", 0, 15, 0.25, 0.45, TRIM_FLIP, 1);
        convert("trim_moves_in_reference_ramp", 1, 0, 0.25, 0.65, TRIM_FLIP, 20);
        convert("trim_moves_in_signal_ramp", 0, 0, 0.25, 0.45, TRIM_FLIP, 120);

        // reset mid-conversion
        convert("before_reset", 1, 12, 0.27, 0.40);
        convert("reset_in_reference_ramp", 1, 12, 0.29, 0.50, RESET, 30);
        release_reset();
        check_idle("released after a reset in the reference ramp", 8'd0, 1'b0, 1'b0, 1'b0, 4'd0);
        convert("after_reset_in_reference_ramp", 0, 8, 0.29, 0.40);
        convert("reset_in_signal_ramp", 0, 3, 0.29, 0.50, RESET, 140);
        release_reset();
        check_idle("released after a reset in the signal ramp", 8'd0, 1'b0, 1'b0, 1'b0, 4'd0);
        convert("after_reset_in_signal_ramp", 1, 8, 0.29, 0.40);

        case_name = "phase_monitor";
        if (monitored_clocks == 0) fail("never sampled the controls");
        $display("failures = %0d", failures);
        $finish(0);
    end

    // watchdog
    initial begin
        #100ms;
        case_name = "watchdog";
        fail("the bench did not finish in 100 ms");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
