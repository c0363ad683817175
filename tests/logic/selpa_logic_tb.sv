// Self-checking testbench of the SELPA logic around the real-number model.
`timescale 1ns / 1ps

module selpa_logic_tb;

    localparam real PERIOD = 50.0;
    localparam real LSB = 0.01875;
    localparam real FULL_SCALE = 0.6;
    localparam real NEAR = 2e-6;             // V either side of a transition
    localparam real OVERRANGE = 0.7;
    localparam real CLEAR_TIME = 1.0;        // ns from pd rising to valid low
    localparam int LATENCY = 3;
    localparam int WAKE_EDGES = 20;
    localparam int RANDOM_SAMPLES = 2000;
    localparam int SETTLE_PERIODS = 24;      // after a release, before the next case

    logic clk = 0;
    logic pd;
    real vin = 0.0;
    logic [5:0] d;
    logic valid;

    selpa_model model (.clk(clk), .pd(pd), .vin(vin), .d(d), .valid(valid));

    // CHECKS
    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string reason);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, reason);
        end
    endtask

    function automatic int ideal_code(input real v);
        real position;
        position = $floor((v + FULL_SCALE) / LSB);
        if (position < 0.0) return 0;
        if (position > 63.0) return 63;
        return int'(position);
    endfunction

    // CLOCK
    // Rising edges lie at 25 + 50n ns and falling edges at 50n ns. A stopped clock stays low and
    // restarts on the same grid, so every pd event can be placed against an edge.
    bit clock_on = 1;

    initial forever begin
        #(PERIOD / 2) if (clock_on) clk = 1;
        #(PERIOD / 2) clk = 0;
    end

    task automatic wait_until(input real offset);  // ns after a falling edge of the grid
        real now, next;
        now = $realtime;
        next = ($floor(now / PERIOD) + 1.0) * PERIOD + offset;
        #(next - now);
    endtask

    task automatic run_periods(input int count);
        #(count * PERIOD);
    endtask

    // INPUT
    // The input moves in the middle of the low phase. Listed inputs go first, then random ones.
    int seed = 1;
    real listed [$];
    bit listed_input = 0;
    int listed_count = 0;

    function automatic real random_input();
        logic [31:0] bits;
        bits = $random(seed);
        return -OVERRANGE + 2.0 * OVERRANGE * bits / 4294967296.0;
    endfunction

    always @(negedge clk) begin
        #(PERIOD / 4);
        listed_input = listed.size() > 0;
        vin = listed_input ? listed.pop_front() : random_input();
    end

    // PD CONTROL
    // The monitors below read these times, which are set in the same step as pd itself.
    real raised_at = -1.0, released_at = -1.0, last_rise = -1.0;
    int edges = 0;                 // rising edges after the release
    bit coincident = 0;            // a rising edge fell at the instant of the release
    int releases = 0;

    task automatic raise_pd();
        raised_at = $realtime;
        pd = 1;
    endtask

    task automatic release_pd();
        released_at = $realtime;
        edges = 0;
        coincident = clk === 1 && last_rise == $realtime;
        releases++;
        pd = 0;
    endtask

    // VALID MONITOR
    // A rising edge at the instant of the release is the synchroniser's choice, so there valid
    // may rise one edge sooner than the count of edges after the release.
    int rises = 0;
    int rise_edges [0:63];
    int rise_edges_coincident [0:63];

    always @(posedge clk) begin
        last_rise = $realtime;
        if (!pd) begin
            if ($realtime == released_at) coincident = 1;
            else edges++;
        end
    end

    always @(posedge valid) begin
        rises++;
        if (coincident) rise_edges_coincident[edges & 63]++;
        else            rise_edges[edges & 63]++;
        check(pd === 0, "valid rose during pd");
        check($realtime == last_rise, "valid rose away from a rising clock edge");
        check(edges == WAKE_EDGES || coincident && edges == WAKE_EDGES - 1,
              $sformatf("valid rose %0d rising edges after the release", edges));
    end

    always @(negedge valid)
        if ($realtime > 0.0)
            check(pd === 1 && raised_at == $realtime, "valid fell without pd rising");

    always @(posedge pd) begin
        #(CLEAR_TIME);
        check(valid === 0, $sformatf("valid not low %0.1f ns after pd rose (clock %s)",
                                     CLEAR_TIME, clock_on ? "running" : "stopped"));
    end

    // CODE MONITOR
    // The code read as clk falls belongs to the sample taken LATENCY falling edges earlier.
    real samples [0:3];
    bit sample_listed [0:3];
    int sample_count = 0;
    int code_checks = 0;
    int random_checks = 0;
    int listed_checks = 0;

    always @(negedge clk) begin
        samples[sample_count % 4] = vin;
        sample_listed[sample_count % 4] = listed_input;
        sample_count++;

        if (pd === 1) begin
            if (raised_at != $realtime)
                check(valid === 0, "valid high during pd");
        end else begin
            if (edges >= WAKE_EDGES)
                check(valid === 1, $sformatf("valid low %0d rising edges after the release", edges));
            else if (edges < WAKE_EDGES - 1 || !coincident)
                check(valid === 0, $sformatf("valid not low %0d rising edges after the release", edges));

            if (valid === 1) begin
                if (sample_count <= LATENCY) begin
                    check(0, "valid high before the pipeline filled");
                end else begin
                    int index, expected;
                    index = (sample_count - 1 - LATENCY) % 4;
                    expected = ideal_code(samples[index]);
                    check(d === expected, $sformatf("code %0d for %.6f V, expected %0d",
                                                    d, samples[index], expected));
                    code_checks++;
                    if (sample_listed[index]) listed_checks++;
                    else                      random_checks++;
                end
            end
        end
    end

    // STIMULUS
    // Offsets in ns after a falling edge: on each edge, a picosecond and a nanosecond either
    // side of it, and the middle of each phase.
    real offsets [12] = '{0.0, 0.001, 1.0, 12.5, 24.0, 24.999, 25.0, 25.001, 26.0, 37.5, 49.0, 49.999};
    real widths [4] = '{0.001, 0.5, 5.0, 30.0};  // ns of the short pd pulses

    task automatic listed_inputs();
        for (int k = 0; k <= 64; k++) begin
            listed.push_back(-FULL_SCALE + k * LSB - NEAR);
            listed.push_back(-FULL_SCALE + k * LSB + NEAR);
        end
        listed.push_back(-FULL_SCALE);
        listed.push_back(FULL_SCALE);
        listed.push_back(-OVERRANGE);
        listed.push_back(OVERRANGE);
        listed_count = listed.size();
    endtask

    initial begin
        raise_pd();

        // FIRST WAKE-UP
        wait_until(12.5);
        release_pd();
        run_periods(SETTLE_PERIODS);

        // EDGES, ENDS AND OVERRANGE
        listed_inputs();
        while (listed.size() > 0) run_periods(1);
        run_periods(LATENCY + 2);

        // RANDOM INPUTS
        run_periods(RANDOM_SAMPLES);

        // PD WITH THE CLOCK RUNNING
        foreach (offsets[raising])
            foreach (offsets[releasing]) begin
                wait_until(offsets[raising]);
                raise_pd();
                run_periods(2);
                wait_until(offsets[releasing]);
                release_pd();
                run_periods(SETTLE_PERIODS);
            end

        // CLOCK STOPPED AFTER PD ROSE
        foreach (offsets[raising])
            foreach (offsets[releasing]) begin
                wait_until(offsets[raising]);
                raise_pd();
                clock_on = 0;
                run_periods(4);
                check(clk === 0 && valid === 0, "valid not low with the clock held low in pd");
                wait_until(0.0);
                clock_on = 1;
                wait_until(offsets[releasing]);
                release_pd();
                run_periods(SETTLE_PERIODS);
            end

        // PD RAISED AND RELEASED WITH THE CLOCK HELD LOW
        // Odd cases release pd before the clock restarts, even ones after.
        foreach (offsets[raising]) begin
            wait_until(0.0);
            clock_on = 0;
            run_periods(2);
            #(offsets[raising]);
            raise_pd();
            run_periods(2);
            check(clk === 0 && valid === 0, "valid not low with the clock held low in pd");
            if (raising % 2 == 1) begin
                release_pd();
                run_periods(2);
                check(valid === 0, "valid high with the clock still held low");
                clock_on = 1;
            end else begin
                clock_on = 1;
                wait_until(offsets[raising]);
                release_pd();
            end
            run_periods(SETTLE_PERIODS);
        end

        // SHORT PD PULSES
        foreach (widths[width])
            foreach (offsets[start]) begin
                wait_until(offsets[start]);
                raise_pd();
                #(widths[width]);
                release_pd();
                run_periods(SETTLE_PERIODS);
            end

        // COVERAGE
        check(listed_checks == listed_count,
              $sformatf("%0d of %0d listed inputs checked", listed_checks, listed_count));
        check(random_checks >= RANDOM_SAMPLES,
              $sformatf("%0d random inputs checked, fewer than %0d", random_checks, RANDOM_SAMPLES));
        check(rises == releases, $sformatf("valid rose %0d times after %0d releases", rises, releases));

        foreach (rise_edges[count])
            if (rise_edges[count] > 0)
                $display("valid rose %0d rising edges after the release in %0d wake-ups",
                         count, rise_edges[count]);
        foreach (rise_edges_coincident[count])
            if (rise_edges_coincident[count] > 0)
                $display("valid rose %0d rising edges after a release on a rising edge in %0d wake-ups",
                         count, rise_edges_coincident[count]);
        $display("%0d checks, %0d codes, %0d listed inputs, %0d random inputs",
                 checks, code_checks, listed_checks, random_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
