// Reset and sequence smoke test of sar_logic with an ideal comparator.

`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real HALF = 50_000.0;    // 10 kHz clock
    localparam real SETTLE = 100.0;     // gate-level delays

    logic       clk = 1'b0;
    logic       rst_n;               // unknown until the supply comes up
    logic       comp = 1'b0;
    logic       sample, track, strobe, ready;
    logic [7:0] dac, data;

    int unsigned level = 0;             // input in LSB, decisions see level + 0.5
    int          errors = 0;
    int          track_pulses = 0;
    int          strobe_pulses = 0;
    bit          checking = 1'b0;

    sar_logic dut (.*);

    always #(HALF) clk = ~clk;

    // COMPARATOR STAND-IN
    // Decides on the rising strobe and holds until the next one, as the SR latch does.
    always @(posedge strobe)
        comp <= (dac <= level);

    always @(negedge track) track_pulses++;
    always @(posedge strobe) strobe_pulses++;

    // NO UNKNOWNS AFTER RESET
    always @(clk, sample, track, strobe, dac, data, ready)
        if (checking && ^{sample, track, strobe, dac, data, ready} === 1'bx) begin
            $display("FAIL %t unknown output sample=%b track=%b strobe=%b dac=%b data=%b ready=%b",
                     $time, sample, track, strobe, dac, data, ready);
            errors++;
        end

    task automatic expect_equal(input string what, input logic [31:0] got, input int want);
        if (got !== want) begin
            $display("FAIL %t %s = %0d, expected %0d", $time, what, got, want);
            errors++;
        end
    endtask

    // ONE CONVERSION
    // Starts just after the edge that enters cycle 0 and ends just after the edge that enters the next cycle 0.
    task automatic convert(input int unsigned code);
        level = code;
        track_pulses = 0;
        strobe_pulses = 0;
        expect_equal("sample in cycle 0", sample, 1);
        expect_equal("track in cycle 0", track, 1);
        expect_equal("dac in cycle 0", dac, 0);
        expect_equal("ready in cycle 0", ready, 0);
        @(negedge clk) #(SETTLE);
        expect_equal("track late in cycle 0", track, 0);
        expect_equal("sample late in cycle 0", sample, 1);
        for (int k = 1; k <= 8; k++) begin
            @(posedge clk) #(SETTLE);
            expect_equal("sample in a bit cycle", sample, 0);
            expect_equal("trial bit", dac[8 - k], 1);
            expect_equal("strobe in the high half", strobe, 0);
            @(negedge clk) #(SETTLE);
            expect_equal("strobe in the low half", strobe, 1);
        end
        @(posedge clk) #(SETTLE);
        expect_equal("ready in cycle 9", ready, 1);
        expect_equal("data", data, code);
        expect_equal("dac in cycle 9", dac, code);
        expect_equal("strobe pulses", strobe_pulses, 8);
        expect_equal("track pulses", track_pulses, 1);
        @(negedge clk) #(SETTLE);
        expect_equal("strobe in cycle 9", strobe, 0);
        expect_equal("track in cycle 9", track, 0);
        @(posedge clk) #(SETTLE);
        expect_equal("data held into cycle 0", data, code);
        expect_equal("ready after cycle 9", ready, 0);
    endtask

    int unsigned codes[] = '{16, 0, 255, 127, 128, 1, 254, 85, 170, 240};

    initial begin
        // RESET
        // Released in the low half before the first rising edge, as adc_dc does. The synchroniser frees the
        // registers at the second edge, so the third enters cycle 0.
        #1 rst_n = 1'b0;
        #10_000;
        expect_equal("ready in reset", ready, 0);
        expect_equal("data in reset", data, 0);
        expect_equal("strobe in reset", strobe, 0);
        #10_000 rst_n = 1'b1;
        checking = 1'b1;

        // FIRST CONVERSION
        repeat (3) @(posedge clk);
        #(SETTLE);
        expect_equal("track armed by reset", track, 1);
        foreach (codes[i])
            convert(codes[i]);

        // RESET IN MID-CONVERSION
        repeat (4) @(posedge clk);
        #20_000 rst_n = 1'b0;
        #(SETTLE);
        expect_equal("ready in mid reset", ready, 0);
        expect_equal("data in mid reset", data, 0);
        expect_equal("sample in mid reset", sample, 0);
        expect_equal("dac in mid reset", dac, 0);
        @(negedge clk) #10_000 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #(SETTLE);
        convert(16);

        if (errors != 0)
            $fatal(1, "sar_logic_tb failed with %0d errors", errors);
        $display("PASS sar_logic_tb");
        $finish;
    end

endmodule
