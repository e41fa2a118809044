// Transition levels of the model's 256 codes in one range, found by bisection on vin
//
// plusargs: +model_params=FILE (read by the model), +range=0|1, +vrefs=VOLTS, +vin=VOLTS for one
// conversion alone. Prints the gain points and the step it read, then "transition K VOLTS" for
// K = 1 to 255, or "code C fraction F".

`timescale 1ns / 1ps

module transfer_tb;

    localparam int BISECTIONS = 14;
    localparam int MAX_CLOCKS = 700;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic range_pin = 1'b0;
    logic [3:0] trim = 4'd0;
    real vin = 0.0;
    real vrefs = 0.25;

    logic [7:0] code;
    logic valid, error, busy;
    real fraction;

    pesra_model dut (
        .clk, .rst_n, .start, .range(range_pin), .trim, .vin, .vrefs,
        .code, .valid, .error, .busy, .fraction
    );

    always #500 clk = ~clk;

    // one conversion of the present vin, started at the next rising edge
    task automatic convert(output int result);
        int clocks;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        clocks = 0;
        while (busy && clocks < MAX_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        if (busy) $fatal(1, "transfer_tb: the conversion of %f V did not end in %0d clocks", vin, MAX_CLOCKS);
        if (error) $fatal(1, "transfer_tb: the conversion of %f V ended in error (vrefs %f V)", vin, vrefs);
        if (!valid) $fatal(1, "transfer_tb: the conversion of %f V ended without valid", vin);
        result = code;
    endtask

    initial begin
        int range_value, result, k;
        real lsb, low, high, middle, one;

        if (!$value$plusargs("range=%d", range_value)) range_value = 0;
        if (!$value$plusargs("vrefs=%f", vrefs)) vrefs = 0.25;
        range_pin = range_value[0];
        lsb = (range_value ? 0.5 : 0.25) / 256;
        trim = dut.trim_measured[3:0];

        $display("read %0d %.9e %0d", dut.gain_count, dut.step_measured[range_value],
                 dut.strobe_count[range_value]);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        if ($value$plusargs("vin=%f", one)) begin
            vin = one;
            convert(result);
            $display("code %0d fraction %.6f", result, fraction);
            $finish;
        end

        // each level lies above the one before it; the bracket widens until it holds the level
        low = vrefs - 2 * lsb;
        for (k = 1; k < 256; k++) begin
            high = low + 2 * lsb;
            vin = high;
            convert(result);
            while (result < k) begin
                high += 2 * lsb;
                if (high > vrefs + 260 * lsb) $fatal(1, "transfer_tb: code %0d is never reached", k);
                vin = high;
                convert(result);
            end
            repeat (BISECTIONS) begin
                middle = 0.5 * (low + high);
                vin = middle;
                convert(result);
                if (result >= k) high = middle;
                else low = middle;
            end
            $display("transition %0d %.9f", k, high);
            low = high;
        end
        $finish;
    end

endmodule
