// Directed testbench of pesra_ctrl with a step-counting stand-in for the analog side

`timescale 1ns / 1ps

module pesra_ctrl_tb;

    localparam int MAX_CLOCKS = 600;
    localparam int HOLD_CLOCKS = 5;
    localparam int REPORTED_REASONS = 4;
    localparam int STDERR = 32'h8000_0002;

    typedef enum {IDLE, SAMPLE, HOLD, CONNECT, RELEASE, RAMP} phase_t;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic range_pin = 1'b0;
    logic [3:0] trim = 4'd0;
    logic comp;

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

    always #500 clk = ~clk;

    // analog stand-in
    int reference_trip, signal_trip;
    int held = -1;
    int steps = 0;
    logic latch = 1'bx;

    assign comp = latch;

    // The strobe resolves 100 ns into the high half and the step lands 100 ns into the low
    // half, clear of both edges as in the circuit. The latch holds between strobes.
    always @(posedge clk) begin
        #100;
        if (int_rst) steps = 0;
        if (!sh_top_b && sel_vin) held = signal_trip;
        if (!sh_top_b && sel_vrefs) held = reference_trip;
        if (comp_en) latch = held >= 0 && steps >= held;
    end

    always @(negedge clk) begin
        #100;
        if (ramp_en && !int_rst) steps++;
    end

    // case bookkeeping
    string case_name;
    int case_failures;
    int passed = 0;
    int failed = 0;

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
    endtask

    task automatic fail(input string reason);
        if (case_failures < REPORTED_REASONS) $fdisplay(STDERR, "  %s: %s", case_name, reason);
        case_failures++;
    endtask

    task automatic end_case();
        if (case_failures == 0) begin
            $display("PASS %s", case_name);
            passed++;
        end else begin
            $display("FAIL %s", case_name);
            failed++;
        end
    endtask

    // Switch rules, checked 2 ns after every rising edge: the bottom plate is on exactly one
    // source, an input select turns on only with the top plates on vcm, and while the top
    // plates float the bottom plate only moves from the held input to ramp.
    logic [2:0] bottom_before;
    logic floating_before;
    int monitored_clocks = 0;

    always @(posedge clk) begin : switch_monitor
        logic [2:0] bottom;
        logic input_turned_on, plate_moved, connect;

        #2;
        bottom = {sel_vin, sel_vrefs, sh_ramp};
        check_complements($sformatf("%0d ns", $time));
        if (bottom !== 3'b100 && bottom !== 3'b010 && bottom !== 3'b001)
            fail($sformatf("%0d ns: bottom plate selects %b", $time, bottom));
        if (monitored_clocks > 0) begin
            input_turned_on = (sel_vin === 1'b1 && bottom_before[2] !== 1'b1)
                              || (sel_vrefs === 1'b1 && bottom_before[1] !== 1'b1);
            if (input_turned_on && sh_top_b !== 1'b0)
                fail($sformatf("%0d ns: input select %b turned on with the top plates floating", $time, bottom));
            plate_moved = bottom !== bottom_before;
            connect = floating_before === 1'b1 && bottom_before !== 3'b001 && bottom === 3'b001;
            if (sh_top_b !== 1'b0 && plate_moved && !connect)
                fail($sformatf("%0d ns: bottom plate moved from %b to %b with the top plates floating",
                               $time, bottom_before, bottom));
        end
        bottom_before = bottom;
        floating_before = sh_top_b;
        monitored_clocks++;
    end

    // expected outputs, in the order busy, sh_top_b, sel_vin, sel_vrefs, sh_ramp, int_rst,
    // ramp_en, comp_en
    function automatic logic [7:0] controls_of(phase_t phase, logic signal_half);
        case (phase)
            SAMPLE:  return {2'b10, signal_half, !signal_half, 4'b0100};
            HOLD:    return {2'b11, signal_half, !signal_half, 4'b0100};
            CONNECT: return 8'b1100_1100;
            RELEASE: return 8'b1100_1001;
            RAMP:    return 8'b1100_1011;
            default: return 8'b0001_0100;
        endcase
    endfunction

    function automatic logic [7:0] controls_seen();
        return {busy, sh_top_b, sel_vin, sel_vrefs, sh_ramp, int_rst, ramp_en, comp_en};
    endfunction

    // Phase of clock k of a conversion (k = 1 follows the start edge), given the clocks
    // that the reference ramp takes and whether the reference is in its window.
    task automatic phase_at(input int k, input int reference_clocks, input bit reference_ok,
                            output phase_t phase, output logic signal_half);
        int local_clock;

        signal_half = 1'b0;
        local_clock = k;
        if (reference_ok && k > 6 + reference_clocks) begin
            signal_half = 1'b1;
            local_clock = k - 6 - reference_clocks;
        end
        if (local_clock <= 3) phase = SAMPLE;
        else if (local_clock == 4) phase = HOLD;
        else if (local_clock == 5) phase = CONNECT;
        else if (local_clock == 6) phase = RELEASE;
        else phase = RAMP;
    endtask

    // Icarus misreads $isunknown of a concatenation, so the outputs are gathered first.
    task automatic check_known();
        logic [31:0] outputs;

        outputs = {code, valid, error, busy, sh_top_b, sel_vin, sel_vin_b, sel_vrefs, sel_vrefs_b,
                   sh_ramp, sh_ramp_b, int_rst, int_rst_b, ramp_en, comp_en,
                   range_q, range_qb, trim_q, trim_qb};
        if ($isunknown(outputs))
            fail($sformatf("unknown output at %0d ns: %b", $time, outputs));
    endtask

    task automatic check_complements(input string when);
        if (sel_vin_b !== !sel_vin || sel_vrefs_b !== !sel_vrefs || sh_ramp_b !== !sh_ramp
            || int_rst_b !== !int_rst || range_qb !== !range_q || trim_qb !== ~trim_q)
            fail($sformatf("%s: complements differ, sel_vin %b%b sel_vrefs %b%b sh_ramp %b%b int_rst %b%b range_q %b%b trim_q %b %b",
                           when, sel_vin, sel_vin_b, sel_vrefs, sel_vrefs_b, sh_ramp, sh_ramp_b,
                           int_rst, int_rst_b, range_q, range_qb, trim_q, trim_qb));
    endtask

    task automatic check_idle(input string when, input logic [7:0] code_expected,
                              input logic valid_expected, input logic error_expected,
                              input logic range_expected, input logic [3:0] trim_expected);
        check_known();
        check_complements(when);
        if (controls_seen() !== controls_of(IDLE, 1'b0))
            fail($sformatf("%s: controls %b, expected %b", when, controls_seen(), controls_of(IDLE, 1'b0)));
        if (valid !== valid_expected || error !== error_expected)
            fail($sformatf("%s: valid %b error %b, expected %b %b", when, valid, error, valid_expected, error_expected));
        if (code !== code_expected)
            fail($sformatf("%s: code %0d, expected %0d", when, code, code_expected));
        if (range_q !== range_expected || trim_q !== trim_expected)
            fail($sformatf("%s: range_q %b trim_q %b, expected %b %b", when, range_q, trim_q, range_expected, trim_expected));
    endtask

    // One conversion from a start at the next rising edge. The expected sequence follows
    // from the stand-in's trip levels, and the code, flags and length from the case.
    task automatic run_conversion(input int range_value, input int trim_value,
                                  input int reference, input int signal,
                                  input int code_expected, input int error_expected,
                                  input int clocks_expected, input int disturb,
                                  input int abort_at = 0);
        int limit, reference_clocks, signal_clocks, clocks, k;
        bit reference_ok;
        logic signal_half;
        phase_t phase;
        logic [7:0] expected;

        limit = range_value ? 72 : 144;
        reference_ok = reference >= 8 && reference <= limit;
        if (reference == 0) reference_clocks = 0;
        else if (reference > 0 && reference <= limit) reference_clocks = reference + 1;
        else reference_clocks = limit + 1;

        reference_trip = reference;
        signal_trip = signal;

        @(negedge clk);
        range_pin = range_value[0];
        trim = trim_value[3:0];
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;

        k = 1;
        while (busy === 1'b1 && k <= MAX_CLOCKS) begin
            check_known();
            phase_at(k, reference_clocks, reference_ok, phase, signal_half);
            expected = controls_of(phase, signal_half);
            if (controls_seen() !== expected)
                fail($sformatf("clock %0d: controls %b, expected %b", k, controls_seen(), expected));
            if (valid !== 1'b0 || error !== 1'b0)
                fail($sformatf("clock %0d: valid %b error %b while busy", k, valid, error));
            if (range_q !== range_value[0] || trim_q !== trim_value[3:0])
                fail($sformatf("clock %0d: range_q %b trim_q %b, registered %0d %0d", k, range_q, trim_q, range_value, trim_value));
            if (k == abort_at) return;
            if (k == disturb) begin
                start = 1'b1;
                range_pin = !range_value[0];
                trim = ~trim_value[3:0];
            end
            @(posedge clk);
            #1;
            start = 1'b0;
            k++;
        end
        clocks = k - 1;

        if (clocks != clocks_expected)
            fail($sformatf("conversion took %0d clocks, expected %0d", clocks, clocks_expected));
        for (int hold = 0; hold < HOLD_CLOCKS; hold++) begin
            check_idle($sformatf("clock %0d after done", hold), code_expected[7:0], !error_expected[0],
                       error_expected[0], range_value[0], trim_value[3:0]);
            @(posedge clk);
            #1;
        end
    endtask

    // cases read from the conversion table
    task automatic run_table(input string path);
        int file, fields, count;
        string line, name;
        int range_value, trim_value, reference, signal, code_expected, error_expected, clocks_expected, disturb;

        count = 0;
        file = $fopen(path, "r");
        if (file == 0) begin
            begin_case("conversion_table");
            fail($sformatf("cannot open %s", path));
            end_case();
            return;
        end
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            fields = $sscanf(line, "%s %d %d %d %d %d %d %d %d", name, range_value, trim_value,
                             reference, signal, code_expected, error_expected, clocks_expected, disturb);
            if (fields != 9) begin
                begin_case("conversion_table");
                fail($sformatf("malformed line: %s", line));
                end_case();
                continue;
            end
            begin_case(name);
            run_conversion(range_value, trim_value, reference, signal, code_expected, error_expected,
                           clocks_expected, disturb);
            end_case();
            count++;
        end
        $fclose(file);
        if (count == 0) begin
            begin_case("conversion_table");
            fail($sformatf("no case in %s", path));
            end_case();
        end
    endtask

    // Reset is applied between edges with the comparator, range and trim unknown,
    // so every output must come from the reset alone.
    task automatic reset_outputs_known();
        begin_case("reset_outputs_known");
        latch = 1'bx;
        range_pin = 1'bx;
        trim = 4'bx;
        start = 1'b0;
        #10;
        rst_n = 1'b0;
        #10;
        check_idle("before the first edge", 8'd0, 1'b0, 1'b0, 1'b0, 4'd0);
        repeat (3) begin
            @(posedge clk);
            #1;
            check_idle("in reset", 8'd0, 1'b0, 1'b0, 1'b0, 4'd0);
        end
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1;
            check_idle("after reset", 8'd0, 1'b0, 1'b0, 1'b0, 4'd0);
        end
        end_case();
    endtask

    task automatic reset_mid_conversion();
        begin_case("reset_mid_conversion");
        run_conversion(0, 6, 40, 140, 100, 0, 194, 0, 100);
        #300;
        rst_n = 1'b0;
        #10;
        check_idle("reset in the signal ramp", 8'd0, 1'b0, 1'b0, 1'b0, 4'd0);
        @(posedge clk);
        #1;
        check_idle("in reset", 8'd0, 1'b0, 1'b0, 1'b0, 4'd0);
        @(negedge clk);
        rst_n = 1'b1;
        run_conversion(1, 2, 20, 70, 50, 0, 104, 0);
        end_case();
    endtask

    // With start held high a conversion follows each done after one idle clock,
    // in which valid shows the code.
    task automatic start_held_high();
        int clocks;

        begin_case("start_held_high");
        reference_trip = 20;
        signal_trip = 70;
        @(negedge clk);
        range_pin = 1'b1;
        trim = 4'd3;
        start = 1'b1;
        for (int conversion = 0; conversion < 2; conversion++) begin
            @(posedge clk);
            #1;
            clocks = 0;
            while (busy === 1'b1 && clocks <= MAX_CLOCKS) begin
                clocks++;
                @(posedge clk);
                #1;
            end
            if (clocks != 104) fail($sformatf("conversion %0d took %0d clocks, expected 104", conversion, clocks));
            if (valid !== 1'b1 || error !== 1'b0 || code !== 8'd50)
                fail($sformatf("conversion %0d: valid %b error %b code %0d", conversion, valid, error, code));
        end
        start = 1'b0;
        @(posedge clk);
        #1;
        if (busy !== 1'b0 || valid !== 1'b1) fail($sformatf("restarted after start fell: busy %b valid %b", busy, valid));
        end_case();
    endtask

    initial begin
        string path;

        if (!$value$plusargs("cases=%s", path)) path = "tests/cases/logic_conversions.txt";

        reset_outputs_known();
        latch = 1'b1;
        run_table(path);
        reset_mid_conversion();
        start_held_high();

        if (monitored_clocks == 0) begin
            $display("FAIL switch_monitor");
            failed++;
        end
        $display("logic: %0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
