`timescale 1ns / 1ps

module trim_fsm_tb;

    localparam real PERIOD = 20.0;
    localparam int SAMPLE_CLOCKS = 25;
    localparam int SOURCE_CLOCKS = 100;
    localparam int DISCARD = 64;
    localparam int SAMPLES = 2048;
    localparam int TRIM_CLOCKS = 700000;
    localparam real VREF = 0.9;
    localparam real LSB = 1.8 / 4096.0;
    localparam real LOW_INPUT = 0.005;
    localparam real HIGH_INPUT = 0.025;
    localparam real NOMINAL_STEP = 0.001935;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        stimulus_high;
    logic        stimulus_ready;
    logic        adc_valid = 1'b0;
    logic [11:0] adc_data = '0;
    logic [4:0]  gain;
    logic        busy, done, error;

    trim_fsm dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // channel parameters from the command bench
    real model_gain [32];
    real model_offset, tau, output_density;
    integer seed;
    integer part_seed;

    // the part under test
    real part_gain [32];
    real part_offset;
    logic noise_on;
    logic [1:0] adc_mode;

    integer failures = 0;
    integer reset_unknowns = 0;
    integer trim_index = 0;

    // input source: stimulus_ready falls in the cycle that stimulus_high changes
    logic source_level = 1'b0;
    integer source_count = SOURCE_CLOCKS;
    assign stimulus_ready = stimulus_high === source_level && source_count >= SOURCE_CLOCKS;

    // first-order channel output, advanced to each change and each sample
    real output_now = VREF, output_target = VREF, output_time = 0.0;
    real noise_now = 0.0, noise_sigma, noise_pole;

    function automatic real target_of(input logic [4:0] code, input logic high);
        return VREF + part_gain[code] * ((high ? HIGH_INPUT : LOW_INPUT) + part_offset);
    endfunction

    task automatic advance_output;
        output_now = output_target + (output_now - output_target) * $exp(-($realtime - output_time) * 1e-9 / tau);
        output_time = $realtime;
    endtask

    // reading noise
    // a first-order (Ornstein-Uhlenbeck) noise with the loop's time constant keeps samples 0.5 us apart
    // correlated, so the mean of a 1 ms reading carries output_density / sqrt(2 T), as trim_code expects
    function automatic real next_noise;
        real normal;
        normal = $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
        return noise_pole * noise_now + $sqrt(1.0 - noise_pole * noise_pole) * noise_sigma * normal;
    endfunction

    function automatic logic [11:0] quantise(input real volts);
        real steps;
        steps = $floor(volts / LSB + 0.5);
        if (steps < 0.0) return 12'd0;
        if (steps > 4095.0) return 12'd4095;
        return 12'($rtoi(steps));
    endfunction

    // source, channel and ADC
    logic [4:0] seen_gain = 5'd16;
    logic       seen_high = 1'b0;
    integer     sample_clock = 0;

    always @(posedge clk) begin
        if (stimulus_high !== source_level) begin
            source_level <= stimulus_high;
            source_count <= 0;
        end else if (source_count < SOURCE_CLOCKS) begin
            source_count <= source_count + 1;
        end

        if (gain !== seen_gain || stimulus_high !== seen_high) begin
            advance_output;
            seen_gain = gain;
            seen_high = stimulus_high;
            if ((^{gain, stimulus_high}) !== 1'bx)
                output_target = target_of(gain, stimulus_high);
        end

        adc_valid <= 1'b0;
        sample_clock = sample_clock + 1;
        if (sample_clock == SAMPLE_CLOCKS) begin
            sample_clock = 0;
            advance_output;
            noise_now = next_noise();
            adc_valid <= 1'b1;
            case (adc_mode)
                2'd1: adc_data <= 12'd0;
                2'd2: adc_data <= 12'd4095;
                default: adc_data <= quantise(output_now + (noise_on ? noise_now : 0.0));
            endcase
        end
    end

    // reading monitor
    // the bench sums each reading itself, dropping the first 64 samples after stimulus_ready, a change
    // of gain or of stimulus_high, or the start of a trim, and checks the machine's sum against it
    logic   previous_busy = 1'b0;
    logic   [4:0] previous_gain = 5'd16;
    logic   previous_high = 1'b0;
    integer window_count = 0;
    integer window_total = 0;
    logic   window_complete = 1'b0;
    integer completed_total = 0;
    logic   monitor_on = 1'b1;

    always @(posedge clk) begin
        if (busy !== previous_busy || gain !== previous_gain || stimulus_high !== previous_high) begin
            if (window_complete && rst_n === 1'b1 && dut.total !== 23'(completed_total)) begin
                fail($sformatf("machine summed %0d where the reading at code %0d is %0d",
                               dut.total, previous_gain, completed_total));
            end
            if (window_count > 0 && !window_complete && busy === 1'b1 && previous_busy === 1'b1)
                fail($sformatf("machine left the reading at code %0d after %0d samples", previous_gain, window_count));
            window_count = 0;
            window_total = 0;
            window_complete = 1'b0;
        end
        if (busy === 1'b1 && stimulus_ready && adc_valid && !window_complete) begin
            window_count = window_count + 1;
            if (window_count > DISCARD)
                window_total = window_total + adc_data;
            if (window_count == DISCARD + SAMPLES) begin
                window_complete = 1'b1;
                completed_total = window_total;
                if (monitor_on)
                    $display("bench reading %0d %0d %0d %0d", trim_index, gain, stimulus_high, window_total);
            end
        end
        previous_busy = busy;
        previous_gain = gain;
        previous_high = stimulus_high;
    end

    task automatic fail(input string text);
        failures = failures + 1;
        $display("bench fail %s", text);
    endtask

    function automatic integer unknown_outputs;
        logic [9:0] outputs;
        integer count = 0;
        outputs = {stimulus_high, gain, busy, done, error};
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
        return count;
    endfunction

    // every output defined and at its idle value
    task automatic check_reset_outputs(input string when);
        integer unknown;
        unknown = unknown_outputs();
        reset_unknowns = reset_unknowns + unknown;
        if (unknown != 0)
            fail($sformatf("%0d outputs unknown after reset %s", unknown, when));
        else if (gain !== 5'd16 || busy !== 1'b0 || done !== 1'b0 || error !== 1'b0 || stimulus_high !== 1'b0)
            fail($sformatf("reset %s left gain %0d busy %b done %b error %b stimulus_high %b",
                           when, gain, busy, done, error, stimulus_high));
    endtask

    task automatic pulse_reset(input string when);
        #3;
        rst_n = 1'b0;
        #1;
        check_reset_outputs(when);
        repeat (3) @(posedge clk);
        check_reset_outputs({when, ", held"});
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        check_reset_outputs({when, ", released"});
    endtask

    task automatic set_part(input real scale, input real offset);
        for (int code = 0; code < 32; code++)
            part_gain[code] = scale * model_gain[code];
        part_offset = model_offset + offset;
        noise_on = 1'b1;
        adc_mode = 2'd0;
        advance_output;
        if ((^{gain, stimulus_high}) !== 1'bx)
            output_target = target_of(gain, stimulus_high);
    endtask

    task automatic begin_trim(input string name, input string expect_outcome);
        trim_index = trim_index + 1;
        $display("bench trim %0d %s %s", trim_index, name, expect_outcome);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (busy !== 1'b1)
            fail($sformatf("trim %0d: start did not raise busy", trim_index));
    endtask

    task automatic end_trim;
        integer clocks = 0;
        while (busy === 1'b1 && clocks < TRIM_CLOCKS) begin
            @(posedge clk);
            clocks++;
        end
        @(negedge clk);
        if (busy !== 1'b0) begin
            fail($sformatf("trim %0d did not finish in %0d clocks", trim_index, TRIM_CLOCKS));
        end else begin
            if (done !== 1'b1)
                fail($sformatf("trim %0d finished without done", trim_index));
            if (stimulus_high !== 1'b0)
                fail($sformatf("trim %0d finished at +25 mV", trim_index));
        end
        $display("bench result %0d %0d %0d %0d", trim_index, gain, done, error);
    endtask

    task automatic trim(input string name, input string expect_outcome);
        begin_trim(name, expect_outcome);
        end_trim();
    endtask

    task automatic read_channel;
        string path;
        integer file, count;
        if (!$value$plusargs("channel=%s", path)) begin
            $display("bench error no +channel file");
            $finish;
        end
        if (!$value$plusargs("seed=%d", seed)) begin
            $display("bench error no +seed");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("bench error cannot open %s", path);
            $finish;
        end
        for (int code = 0; code < 32; code++) begin
            count = $fscanf(file, "%f", model_gain[code]);
            if (count != 1) begin
                $display("bench error %s ends before gain_code_%0d", path, code);
                $finish;
            end
        end
        count = $fscanf(file, "%f %f %f", model_offset, tau, output_density);
        if (count != 3) begin
            $display("bench error %s ends before offset, tau and density", path);
            $finish;
        end
        $fclose(file);
        part_seed = seed + 1;
        noise_pole = $exp(-SAMPLE_CLOCKS * PERIOD * 1e-9 / tau);
        noise_sigma = output_density / $sqrt(4.0 * tau);
    endtask

    // scale that puts the middle code's prediction on a code, from the channel's own middle-code gain
    function automatic real scale_for(input integer code);
        return 20.0 / (model_gain[16] * (1.0 + (code - 16) * NOMINAL_STEP));
    endfunction

    real span_scales [10] = '{0.97, 0.975, 0.98, 0.99, 1.002, 0.998, 1.01, 1.02, 1.025, 1.033};

    initial begin
        read_channel();
        set_part(1.0, 0.0);

        // reset before the first clock edge
        #1;
        rst_n = 1'b0;
        #1;
        check_reset_outputs("at power-up");
        repeat (4) @(posedge clk);
        check_reset_outputs("at power-up, held");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        check_reset_outputs("at power-up, released");

        // parts across the trim span
        set_part(1.0, 0.0);
        trim("nominal", "ok");
        for (int index = 0; index < 10; index++) begin
            set_part(span_scales[index], 0.0);
            trim($sformatf("scale_%0.4f", span_scales[index]), "ok");
        end
        set_part(1.0, 100e-6);
        trim("offset_100uv", "ok");

        // parts with uneven steps and offsets, fixed seed
        for (int index = 0; index < 8; index++) begin
            set_part(0.975 + 0.05 * $itor($dist_uniform(part_seed, 0, 1000)) / 1000.0,
                     100e-6 * $itor($dist_uniform(part_seed, -1000, 1000)) / 1000.0);
            for (int code = 0; code < 32; code++)
                part_gain[code] = part_gain[code]
                                  * (1.0 + 0.4 * NOMINAL_STEP * $itor($dist_uniform(part_seed, -1000, 1000)) / 1000.0);
            trim($sformatf("uneven_%0d", index), "ok");
        end

        // beyond both ends of the span
        set_part(0.965, 0.0);
        trim("beyond_low", "error");
        set_part(1.04, 0.0);
        trim("beyond_high", "error");
        set_part(21.5 / 20.0, 0.0);
        trim("gain_21v5", "error");

        // refused readings
        set_part(1.0, 0.03);
        trim("mean_high", "error");
        set_part(1.0, -0.045);
        trim("mean_low", "error");
        set_part(17.6 / 20.0, 0.0);
        trim("gain_17v6", "error");
        set_part(22.4 / 20.0, 0.0);
        trim("gain_22v4", "error");
        set_part(-1.0, 0.0);
        trim("gain_negative", "error");
        set_part(1.0, 0.0);
        adc_mode = 2'd1;
        trim("all_zeros", "error");
        set_part(1.0, 0.0);
        adc_mode = 2'd2;
        trim("full_scale", "error");
        set_part(scale_for(10), 0.0);
        part_gain[11] = 25.0;
        trim("candidate_refused", "error");

        // neighbour choice: uneven steps pick a neighbour, either way
        set_part(scale_for(10), 0.0);
        part_gain[10] = 19.97;
        part_gain[9] = 20.03;
        part_gain[11] = 19.995;
        trim("neighbour_above", "ok");
        set_part(scale_for(22), 0.0);
        part_gain[22] = 19.97;
        part_gain[21] = 19.995;
        part_gain[23] = 19.95;
        trim("neighbour_below", "ok");

        // ties: equal readings at two codes keep the lower
        set_part(scale_for(10), 0.0);
        noise_on = 1'b0;
        part_gain[10] = 19.991;
        part_gain[11] = 19.991;
        part_gain[9] = 19.9;
        trim("tie_upper", "tie");
        set_part(scale_for(10), 0.0);
        noise_on = 1'b0;
        part_gain[9] = 20.009;
        part_gain[10] = 20.009;
        part_gain[11] = 20.1;
        trim("tie_lower", "tie");

        // clamps at both end codes
        set_part(scale_for(0) * 0.995, 0.0);
        trim("clamp_0", "ok");
        set_part(scale_for(31) * 1.004, 0.0);
        trim("clamp_31", "ok");

        // start while busy is ignored
        set_part(1.012, 0.0);
        begin_trim("start_while_busy", "ok");
        for (int pulse = 0; pulse < 6; pulse++) begin
            repeat (50021) @(posedge clk);
            @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            if (busy !== 1'b1)
                fail("busy fell after a start while busy");
        end
        end_trim();

        // reset in every state, each followed by a whole trim
        for (int state_index = 0; state_index < dut.state.num(); state_index++) begin
            integer clocks;
            clocks = 0;
            set_part(scale_for(12), 0.0);
            if (state_index == 0) begin
                trim("before_idle_reset", "ok");
            end else begin
                begin_trim($sformatf("reset_in_state_%0d", state_index), "aborted");
                while (dut.state !== state_index && clocks < TRIM_CLOCKS) begin
                    @(posedge clk);
                    clocks++;
                end
                if (dut.state !== state_index)
                    fail($sformatf("state %0d never reached", state_index));
            end
            monitor_on = 1'b0;
            pulse_reset($sformatf("in state %0d", state_index));
            monitor_on = 1'b1;
            if (state_index != 0)
                $display("bench aborted %0d", trim_index);
            trim($sformatf("after_reset_in_state_%0d", state_index), "ok");
        end

        $display("bench reset_unknowns %0d", reset_unknowns);
        $display("bench failures %0d", failures);
        $display("bench end");
        $finish;
    end

endmodule
