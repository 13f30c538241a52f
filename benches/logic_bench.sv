// Self-checking bench of sar_logic around the real-number model, with the reset test.

`timescale 1ns / 1ps

module logic_bench;

    localparam real HALF = 50_000.0;        // 10 kHz clock
    localparam real SETTLE = 100.0;         // after an edge, well past the cells' unit delays
    localparam real RESET_SETTLE = 2.0;     // two unit delays of the kit cells
    localparam real VREF = 0.25;
    localparam real LSB = VREF / 256.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       comp;
    logic       sample, track, strobe, ready;
    logic [7:0] dac, data;
    real        vin = 0.0;
    real        vref = VREF;

    int         failures = 0;
    int         conversions = 0;
    logic [7:0] held = '0;                  // data expected outside cycle 9
    bit         watching = 1'b0;
    logic [5:0] unknown_outputs = '0;       // sample track strobe dac data ready
    int         track_pulses, strobe_pulses, ready_pulses, data_changes;

    sar_logic dut (.*);

    adc_model model (
        .vin    (vin),
        .vref   (vref),
        .sample (sample),
        .track  (track),
        .strobe (strobe),
        .dac    (dac),
        .comp   (comp)
    );

    always #(HALF) clk = ~clk;

    always @(negedge track) track_pulses++;
    always @(posedge strobe) strobe_pulses++;
    always @(posedge ready) ready_pulses++;
    always @(data) data_changes++;

    // UNKNOWN OUTPUTS
    // Every net of a four-state simulation starts unknown, so watching starts once reset has passed the first cells.
    task automatic look_for_unknowns;
        logic [5:0] now;
        now = {^sample === 1'bx, ^track === 1'bx, ^strobe === 1'bx, ^dac === 1'bx, ^data === 1'bx, ^ready === 1'bx};
        if (now != 0 && (now & ~unknown_outputs) != 0)
            $display("FAIL %t unknown output sample=%b track=%b strobe=%b dac=%b data=%b ready=%b",
                     $realtime, sample, track, strobe, dac, data, ready);
        unknown_outputs |= now;
    endtask

    always @(sample, track, strobe, dac, data, ready)
        if (watching)
            look_for_unknowns();

    // CHECKS
    task automatic expect_equal(input string what, input logic [31:0] got, input logic [31:0] want);
        if (got !== want) begin
            $display("FAIL %t conversion %0d: %s is %0d, expected %0d", $realtime, conversions, what, got, want);
            failures++;
        end
    endtask

    task automatic expect_outputs(input string where, input logic want_sample, input logic want_track,
                                  input logic want_strobe, input logic [7:0] want_dac,
                                  input logic [7:0] want_data, input logic want_ready);
        expect_equal({"sample ", where}, sample, want_sample);
        expect_equal({"track ", where}, track, want_track);
        expect_equal({"strobe ", where}, strobe, want_strobe);
        expect_equal({"dac ", where}, dac, want_dac);
        expect_equal({"data ", where}, data, want_data);
        expect_equal({"ready ", where}, ready, want_ready);
    endtask

    function automatic int ideal_code(input real level);
        real steps;
        steps = level / LSB;
        if (steps < 0.0)
            return 0;
        if (steps >= 255.0)
            return 255;
        return $rtoi(steps);
    endfunction

    // ONE CONVERSION
    // Starts just after the edge that enters cycle 0 and ends just after the edge that enters the next one.
    task automatic convert(input real level);
        int         code;
        logic [7:0] trial, previous;
        code = ideal_code(level);
        previous = held;
        vin = level;
        track_pulses = 0;
        strobe_pulses = 0;
        ready_pulses = 0;
        data_changes = 0;
        expect_outputs("early in cycle 0", 1, 1, 0, 0, held, 0);
        @(negedge clk) #(SETTLE);
        expect_outputs("late in cycle 0", 1, 0, 0, 0, held, 0);

        for (int k = 1; k <= 8; k++) begin
            trial = (code & ~((1 << (9 - k)) - 1)) | (1 << (8 - k));
            @(posedge clk) #(SETTLE);
            expect_outputs($sformatf("early in cycle %0d", k), 0, 0, 0, trial, held, 0);
            @(negedge clk) #(SETTLE);
            expect_outputs($sformatf("late in cycle %0d", k), 0, 0, 1, trial, held, 0);
        end

        @(posedge clk) #(SETTLE);
        expect_outputs("early in cycle 9", 0, 0, 0, code, code, 1);
        @(negedge clk) #(SETTLE);
        expect_outputs("late in cycle 9", 0, 0, 0, code, code, 1);
        held = code;

        @(posedge clk) #(SETTLE);
        expect_outputs("entering the next cycle 0", 1, 1, 0, 0, held, 0);
        expect_equal("track pulses", track_pulses, 1);
        expect_equal("strobe pulses", strobe_pulses, 8);
        expect_equal("ready pulses", ready_pulses, 1);
        expect_equal("data changes", data_changes, code != previous);
        conversions++;
    endtask

    // RESET
    // Asserted at once. Until the synchroniser releases, every output holds its reset value and track keeps pulsing.
    task automatic expect_reset(input string where);
        expect_equal({"sample ", where}, sample, 0);
        expect_equal({"strobe ", where}, strobe, 0);
        expect_equal({"dac ", where}, dac, 0);
        expect_equal({"data ", where}, data, 0);
        expect_equal({"ready ", where}, ready, 0);
    endtask

    task automatic assert_reset;
        rst_n = 1'b0;
        #(SETTLE);
        expect_reset("in reset");
        held = '0;
    endtask

    // Waits for the edge that enters cycle 0. The synchroniser needs two rising edges after the release, so the
    // third enters cycle 0, or the second where the release falls between clk and the buffered clock.
    task automatic wait_for_cycle_0(input realtime released, input bit may_be_second);
        int edges;
        edges = 0;
        while (edges < 4) begin
            @(posedge clk) #(SETTLE);
            edges++;
            if (sample === 1'b1)
                break;
            expect_reset($sformatf("at edge %0d after the release", edges));
        end
        if (!(edges == 3 || (edges == 2 && may_be_second))) begin
            $display("FAIL %t release at %t: cycle 0 entered at edge %0d", $realtime, released, edges);
            failures++;
        end
    endtask

    // Offsets of each release from a clock edge in ns, both sides of the edge and of the 1 ns clock buffer.
    real offsets[] = '{-25_000.0, -10.0, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 10.0, 25_000.0};
    real first_levels[] = '{16.5, 127.5, 128.5, 240.5, 0.5, 255.5, 85.5, 170.5, 50.5, 205.5};

    initial begin
        realtime released;

        $timeformat(-6, 4, " us", 14);

        // HELD IN RESET FROM TIME ZERO
        rst_n <= 1'b0;
        #(RESET_SETTLE);
        watching = 1'b1;
        look_for_unknowns();
        repeat (3) begin
            @(posedge clk) #(SETTLE);
            expect_reset("held from time zero");
            @(negedge clk) #(SETTLE);
            expect_reset("held from time zero");
        end

        // FIRST CONVERSION AND SWEEP
        // Released in the low half, 30 us before a rising edge, as the transistor benches do.
        #(HALF - SETTLE - 30_000.0);
        released = $realtime;
        rst_n = 1'b1;
        wait_for_cycle_0(released, 1'b0);
        convert(16.5 * LSB);

        for (int code = 0; code < 256; code++)
            convert((code + 0.5) * LSB);

        // ENDS, BEYOND THE RANGE, THE CARRY BOTH WAYS
        convert(0.0);
        convert(-0.5 * LSB);
        convert(-0.05);
        convert(VREF);
        convert(VREF + 0.5 * LSB);
        convert(0.3);
        convert(255.5 * LSB);
        convert(0.5 * LSB);
        convert(127.5 * LSB);
        convert(128.5 * LSB);
        convert(127.5 * LSB);

        // RELEASE AT EVERY PHASE
        // Each release is followed by a full first conversion, checked like the rest.
        foreach (first_levels[j])
            foreach (offsets[i]) begin
                repeat (i) @(posedge clk);
                @(negedge clk) #(20_000.0 + 1_000.0 * j);
                assert_reset();
                if (j % 2 == 0) begin
                    @(posedge clk);
                    @(posedge clk);
                end else begin
                    @(posedge clk);
                    @(negedge clk);
                end
                if (offsets[i] < 0.0)
                    #(2.0 * HALF + offsets[i]);
                else
                    #(offsets[i]);
                released = $realtime;
                rst_n = 1'b1;
                wait_for_cycle_0(released, j % 2 == 0 && offsets[i] >= 0.0 && offsets[i] <= 1.0);
                convert(first_levels[j] * LSB);
                convert((255 - $rtoi(first_levels[j])) * LSB + 0.5 * LSB);
            end

        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", $countones(unknown_outputs));
        $display("logic_bench finished");
        $finish;
    end

endmodule
