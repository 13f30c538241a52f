// Converts a list of inputs through the conversion logic and the real-number model, one code a line out.

`timescale 1ns / 1ps

module model_codes;

    localparam real HALF_PERIOD = 50_000.0;    // 10 kHz clock

    logic       clk = 1'b0;
    logic       rst_n;
    logic       comp, sample, track, strobe, ready;
    logic [7:0] dac, data;
    real        vin = 0.0;
    real        vref;

    string      inputs_path, codes_path;
    integer     inputs, codes, converted;
    real        level;

    sar_logic logic_core (.*);

    adc_model analog (
        .vin    (vin),
        .vref   (vref),
        .sample (sample),
        .track  (track),
        .strobe (strobe),
        .dac    (dac),
        .comp   (comp)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // FILES
    initial begin
        if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("codes=%s", codes_path) ||
            !$value$plusargs("vref=%f", vref))
            $fatal(1, "model_codes: give +inputs=FILE +codes=FILE +vref=VOLTS");
        inputs = $fopen(inputs_path, "r");
        codes = $fopen(codes_path, "w");
        if (inputs == 0 || codes == 0)
            $fatal(1, "model_codes: cannot open %s or %s", inputs_path, codes_path);
    end

    // CONVERSIONS
    // Each next input is applied just after ready rises, a cycle and a half before its conversion samples it.
    initial begin
        converted = 0;
        #1 rst_n = 1'b0;
        if ($fscanf(inputs, "%f\n", level) != 1)
            $fatal(1, "model_codes: %s holds no input", inputs_path);
        vin = level;
        #(3 * HALF_PERIOD) rst_n = 1'b1;
        forever begin
            @(posedge ready);
            #1;
            if (^data === 1'bx)
                $fatal(1, "model_codes: unknown code at conversion %0d", converted);
            $fwrite(codes, "%0d\n", data);
            converted++;
            if ($feof(inputs))
                break;
            if ($fscanf(inputs, "%f\n", level) != 1)
                $fatal(1, "model_codes: unreadable input after %0d", converted);
            vin = level;
        end
        $fclose(codes);
        $display("conversions = %0d", converted);
        $finish;
    end

endmodule
