module trim_fsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        stimulus_high,
    input  logic        stimulus_ready,
    input  logic        adc_valid,
    input  logic [11:0] adc_data,
    output logic [4:0]  gain,
    output logic        busy,
    output logic        done,
    output logic        error
);

    // sums of 2,048 samples, 1.8 V / 2^23 a count
    localparam logic [4:0]  MIDDLE = 5'd16;
    localparam int          DISCARD = 64;
    localparam int          SAMPLES = 2048;
    localparam logic [22:0] MEAN_LOW = 23'd932068;
    localparam logic [22:0] MEAN_HIGH = 23'd6990506;
    localparam logic [22:0] DIFFERENCE_LOW = 23'd1677722;
    localparam logic [22:0] DIFFERENCE_HIGH = 23'd2050548;

    // nine times the 400 mV target is exactly 2^24 counts
    localparam logic signed [25:0] TARGET_NINE = 26'sd16777216;
    localparam logic [24:0] RESIDUAL_LIMIT = 25'd50331;


    typedef enum logic [3:0] {
        IDLE,
        SELECT,
        SETTLE,
        DISCARD_SAMPLES,
        SUM_SAMPLES,
        CHECK_READING,
        MEASURE,
        PREDICT,
        SCALE,
        LOAD_DIVIDER,
        DIVIDE,
        CONSIDER,
        EVALUATE,
        FINISH
    } state_t;

    state_t      state;
    logic        reset_meta, reset_sync;
    logic [4:0]  code;
    logic        middle_read;
    logic        refused;
    logic [5:0]  discard_count;
    logic [10:0] sample_count;
    logic [22:0] total;
    logic [22:0] low_total;
    logic [22:0] difference;
    logic [24:0] reading_distance;
    logic [24:0] middle_distance;
    logic [24:0] best_distance;
    logic [4:0]  best_code;
    logic        best_valid;
    logic [36:0] scaled_offset;
    logic [34:0] scaled_step;
    logic [40:0] remainder;
    logic [35:0] divisor;
    logic        correction_negative;
    logic [4:0]  quotient;
    logic [2:0]  scale_count;
    logic [5:0]  candidate;
    logic [5:0]  last_candidate;

    // reset asserted at once, released on the clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // distance of a difference from the target
    logic signed [25:0] offset_nine;
    logic [24:0]        distance;
    logic               above_target;
    assign offset_nine = $signed(26'(difference) * 26'd9) - TARGET_NINE;
    assign distance = offset_nine[25] ? 25'(-offset_nine) : offset_nine[24:0];
    assign above_target = !offset_nine[25] && offset_nine != 26'sd0;

    // predicted code and its neighbours, clamped to 0..31
    logic [5:0] predicted, first_candidate, final_candidate;
    always_comb begin
        if (correction_negative)
            predicted = quotient >= 5'd16 ? 6'd0 : 6'd16 - 6'(quotient);
        else
            predicted = quotient >= 5'd15 ? 6'd31 : 6'd16 + 6'(quotient);
        first_candidate = predicted == 6'd0 ? 6'd0 : predicted - 6'd1;
        final_candidate = predicted == 6'd31 ? 6'd31 : predicted + 6'd1;
    end

    logic mean_in_range;
    assign mean_in_range = total >= MEAN_LOW && total <= MEAN_HIGH;

    logic [22:0] reading_difference;
    assign reading_difference = total - low_total;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            state <= IDLE;
            gain <= MIDDLE;
            stimulus_high <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            error <= 1'b0;
            code <= MIDDLE;
            middle_read <= 1'b0;
            refused <= 1'b0;
            discard_count <= '0;
            sample_count <= '0;
            total <= '0;
            low_total <= '0;
            difference <= '0;
            reading_distance <= '0;
            middle_distance <= '0;
            scaled_offset <= '0;
            scaled_step <= '0;
            best_distance <= '0;
            best_code <= MIDDLE;
            best_valid <= 1'b0;
            remainder <= '0;
            divisor <= '0;
            correction_negative <= 1'b0;
            quotient <= '0;
            scale_count <= '0;
            candidate <= '0;
            last_candidate <= '0;
        end else begin
            case (state)
                IDLE:
                    if (start) begin
                        busy <= 1'b1;
                        done <= 1'b0;
                        error <= 1'b0;
                        code <= MIDDLE;
                        gain <= MIDDLE;
                        stimulus_high <= 1'b0;
                        middle_read <= 1'b0;
                        refused <= 1'b0;
                        best_valid <= 1'b0;
                        state <= SETTLE;
                    end

                // every code is read at +5 mV first, and the middle code starts from idle
                SELECT: begin
                    gain <= code;
                    stimulus_high <= 1'b0;
                    state <= SETTLE;
                end

                // the source drops stimulus_ready in the cycle that stimulus_high changes
                SETTLE:
                    if (stimulus_ready) begin
                        discard_count <= adc_valid ? 6'd1 : 6'd0;
                        state <= DISCARD_SAMPLES;
                    end

                DISCARD_SAMPLES:
                    if (adc_valid) begin
                        discard_count <= discard_count + 6'd1;
                        if (discard_count == 6'(DISCARD - 1)) begin
                            sample_count <= '0;
                            total <= '0;
                            state <= SUM_SAMPLES;
                        end
                    end

                SUM_SAMPLES:
                    if (adc_valid) begin
                        total <= total + 23'(adc_data);
                        sample_count <= sample_count + 11'd1;
                        if (sample_count == 11'(SAMPLES - 1))
                            state <= CHECK_READING;
                    end

                CHECK_READING:
                    if (!mean_in_range) begin
                        refused <= 1'b1;
                        state <= FINISH;
                    end else if (!stimulus_high) begin
                        low_total <= total;
                        stimulus_high <= 1'b1;
                        state <= SETTLE;
                    end else if (total <= low_total || reading_difference < DIFFERENCE_LOW
                                 || reading_difference > DIFFERENCE_HIGH) begin
                        refused <= 1'b1;
                        state <= FINISH;
                    end else begin
                        difference <= reading_difference;
                        state <= MEASURE;
                    end

                MEASURE: begin
                    reading_distance <= distance;
                    if (!middle_read) begin
                        middle_read <= 1'b1;
                        middle_distance <= distance;
                        correction_negative <= above_target;
                        state <= PREDICT;
                    end else begin
                        state <= EVALUATE;
                    end
                end

                // round((target - D) / (step D)) taken as floor((2 a + b) / 2 b)
                // the step of 0.1935 % is 387 / 200000, so a = 3125 |9 D - 2^24| << 6 and b = 3483 D; both products
                // are built from short adds (3125 = 5^5, 3483 = 3^4 x 43) to keep the slow corner's paths short
                PREDICT: begin
                    scaled_offset <= 37'(reading_distance);
                    scaled_step <= 35'(difference);
                    scale_count <= '0;
                    state <= SCALE;
                end

                SCALE: begin
                    scaled_offset <= (scaled_offset << 2) + scaled_offset;
                    if (scale_count == 3'd4) begin
                        scaled_step <= (scaled_step << 5) + (scaled_step << 3) + (scaled_step << 1) + scaled_step;
                        state <= LOAD_DIVIDER;
                    end else begin
                        scaled_step <= (scaled_step << 1) + scaled_step;
                    end
                    scale_count <= scale_count + 3'd1;
                end

                LOAD_DIVIDER: begin
                    remainder <= (41'(scaled_offset) << 7) + 41'(scaled_step);
                    divisor <= 36'(scaled_step) << 1;
                    quotient <= '0;
                    state <= DIVIDE;
                end

                // 16 subtractions already clamp the prediction either way
                DIVIDE:
                    if (remainder >= 41'(divisor) && quotient != 5'd16) begin
                        remainder <= remainder - 41'(divisor);
                        quotient <= quotient + 5'd1;
                    end else begin
                        candidate <= first_candidate;
                        last_candidate <= final_candidate;
                        state <= CONSIDER;
                    end

                // the middle code keeps its first reading
                CONSIDER:
                    if (candidate > last_candidate) begin
                        state <= FINISH;
                    end else if (candidate == 6'(MIDDLE)) begin
                        reading_distance <= middle_distance;
                        state <= EVALUATE;
                    end else begin
                        code <= 5'(candidate);
                        state <= SELECT;
                    end

                // candidates rise, so a tie keeps the lower code
                EVALUATE: begin
                    if (!best_valid || reading_distance < best_distance) begin
                        best_valid <= 1'b1;
                        best_distance <= reading_distance;
                        best_code <= 5'(candidate);
                    end
                    candidate <= candidate + 6'd1;
                    state <= CONSIDER;
                end

                FINISH: begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    stimulus_high <= 1'b0;
                    if (!refused && best_valid && best_distance <= RESIDUAL_LIMIT) begin
                        gain <= best_code;
                        error <= 1'b0;
                    end else begin
                        gain <= MIDDLE;
                        error <= 1'b1;
                    end
                    state <= IDLE;
                end

                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
