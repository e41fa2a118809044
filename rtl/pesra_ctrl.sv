// Conversion control of the Pesra single-slope ADC.
// A start samples the sensor reference and ramps the staircase until the comparator trips,
// then does the same with the signal, counting up from minus the reference count. The
// difference is clamped to 0..255 and reported with valid, and a reference count outside the
// window of the registered range ends the conversion with error. Between conversions the
// sample-and-hold tracks vrefs with the integrator held in reset.

module pesra_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       range,
    input  logic [3:0] trim,
    input  logic       comp,
    output logic [7:0] code,
    output logic       valid,
    output logic       error,
    output logic       busy,
    output logic       sh_top_b,
    output logic       sel_vin,
    output logic       sel_vin_b,
    output logic       sel_vrefs,
    output logic       sel_vrefs_b,
    output logic       sh_ramp,
    output logic       sh_ramp_b,
    output logic       int_rst,
    output logic       int_rst_b,
    output logic       ramp_en,
    output logic       comp_en,
    output logic       range_q,
    output logic       range_qb,
    output logic [3:0] trim_q,
    output logic [3:0] trim_qb
);

    localparam logic [8:0] REF_MIN = 9'd8;
    localparam logic [8:0] REF_MAX_FINE = 9'd144;   // 0.25 V range
    localparam logic [8:0] REF_MAX_COARSE = 9'd72;  // 0.5 V range
    localparam logic [8:0] DIFFERENCE_MAX = 9'd255;
    localparam logic [1:0] SAMPLE_CLOCKS = 2'd3;

    typedef enum logic [2:0] {
        IDLE,
        SAMPLE,
        HOLD,
        CONNECT,
        RELEASE,
        RAMP
    } state_t;

    state_t state, state_next;
    logic signal_half, signal_half_next;
    logic [1:0] timer, timer_next;
    logic [8:0] count, count_next;
    logic decision;
    logic finish, fail;
    logic top_floating_next, bottom_on_input_next, integrator_run_next;

    // comparator decision
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) decision <= 1'b0;
        else decision <= comp;

    // sequence
    always_comb begin
        state_next = state;
        signal_half_next = signal_half;
        timer_next = timer;
        count_next = count;
        finish = 1'b0;
        fail = 1'b0;

        case (state)
            IDLE:
                if (start) begin
                    state_next = SAMPLE;
                    signal_half_next = 1'b0;
                    timer_next = 2'd1;
                    count_next = '0;
                end

            SAMPLE: begin
                timer_next = timer + 2'd1;
                if (timer == SAMPLE_CLOCKS) state_next = HOLD;
            end

            HOLD: state_next = CONNECT;

            CONNECT: state_next = RELEASE;

            // The release strobe sees the ramp at its base and the first ramp clock's strobe
            // still does, because a step lands in the low half after the strobe. The count
            // therefore advances only at the end of a clock that had ramp_en high.
            RELEASE, RAMP:
                if (!signal_half) begin
                    if (decision) begin
                        if (count < REF_MIN) fail = 1'b1;
                        else begin
                            state_next = SAMPLE;
                            signal_half_next = 1'b1;
                            timer_next = 2'd1;
                            count_next = -count;
                        end
                    end else if (state == RAMP && count == (range_q ? REF_MAX_COARSE : REF_MAX_FINE))
                        fail = 1'b1;
                    else begin
                        state_next = RAMP;
                        if (state == RAMP) count_next = count + 9'd1;
                    end
                end else begin
                    if (decision || (state == RAMP && count == DIFFERENCE_MAX)) finish = 1'b1;
                    else begin
                        state_next = RAMP;
                        if (state == RAMP) count_next = count + 9'd1;
                    end
                end

            default: state_next = IDLE;
        endcase

        // back to tracking vrefs
        if (finish || fail) begin
            state_next = IDLE;
            signal_half_next = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            signal_half <= 1'b0;
            timer <= '0;
            count <= '0;
        end else begin
            state <= state_next;
            signal_half <= signal_half_next;
            timer <= timer_next;
            count <= count_next;
        end

    // switch state of the next clock
    assign top_floating_next = state_next == HOLD || state_next == CONNECT
                               || state_next == RELEASE || state_next == RAMP;
    assign bottom_on_input_next = state_next == IDLE || state_next == SAMPLE || state_next == HOLD;
    assign integrator_run_next = state_next == RELEASE || state_next == RAMP;

    // Each enable pair is one flop and an inverter, and every flop idles at 0. A model whose
    // flops start at 0, as Verilator's do, is then in the idle state before its first clock.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy <= 1'b0;
            sh_top_b <= 1'b0;
            sel_vin <= 1'b0;
            sel_vrefs_b <= 1'b0;
            sh_ramp <= 1'b0;
            int_rst_b <= 1'b0;
            ramp_en <= 1'b0;
            comp_en <= 1'b0;
        end else begin
            busy <= state_next != IDLE;
            sh_top_b <= top_floating_next;
            sel_vin <= bottom_on_input_next && signal_half_next;
            sel_vrefs_b <= !(bottom_on_input_next && !signal_half_next);
            sh_ramp <= !bottom_on_input_next;
            int_rst_b <= integrator_run_next;
            ramp_en <= state_next == RAMP;
            comp_en <= integrator_run_next;
        end

    assign sel_vin_b = !sel_vin;
    assign sel_vrefs = !sel_vrefs_b;
    assign sh_ramp_b = !sh_ramp;
    assign int_rst = !int_rst_b;

    // result and registered pins
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code <= '0;
            valid <= 1'b0;
            error <= 1'b0;
            range_q <= 1'b0;
            trim_q <= '0;
        end else if (state == IDLE && start) begin
            valid <= 1'b0;
            error <= 1'b0;
            range_q <= range;
            trim_q <= trim;
        end else if (fail) begin
            code <= '0;
            error <= 1'b1;
        end else if (finish) begin
            code <= count[8] ? 8'd0 : count[7:0];
            valid <= 1'b1;
        end

    assign range_qb = !range_q;
    assign trim_qb = ~trim_q;

endmodule
