// Real-number model of the lastbit analog core: switch array, capacitor DAC, top-plate switches and comparator.

`timescale 1ns / 1ps

module adc_model #(
    parameter real T_DECIDE = 5000.0    // ns from strobe to comp
) (
    input  real        vin,
    input  real        vref,
    input  logic       sample,
    input  logic       track,
    input  logic       strobe,
    input  logic [7:0] dac,         // bit k drives bottom plate k+1
    output logic       comp         // 1 when the top plate is below ref
);

    localparam real BOLTZMANN = 1.380649e-23;

    // PARAMETERS FROM THE CHARACTERISATION
    real    weight_ff [0:8];        // bottom plate k to top, through the switch array
    real    c_parasitic_ff;         // top plate to everything but the bottom plates
    real    offset_v;               // top - ref at which comp falls
    real    droop_rate;             // 1/s, d(top - ref)/dt = -droop_rate * (top - ref)
    real    noise_v;                // comparator noise, rms at each decision
    real    temp_c;
    integer seed;
    string  residues_path;
    string  decisions_path;

    // STATE
    real    vin_sampled;
    real    v_droop;
    real    v_ktc;                  // sampled kT/C of both arrays, held for the conversion
    real    diff_held;              // top - ref since the last event
    realtime t_held;
    logic   floating;
    logic   noiseless;              // +noiseless: no comparator noise and no kT/C
    integer residues;               // +residues=FILE: top - ref at each strobe, one a line
    integer decisions;              // +decisions=FILE: comp at each strobe replayed from a file, one a line
    integer replayed;

    initial begin
        comp = 1'b0;
        floating = 1'b0;
        v_droop = 0.0;
        v_ktc = 0.0;
        diff_held = 0.0;
        t_held = 0;
        vin_sampled = 0.0;
        load_parameters();
        noiseless = $test$plusargs("noiseless");
        if (noiseless)
            noise_v = 0.0;
        residues = 0;
        if ($value$plusargs("residues=%s", residues_path)) begin
            residues = $fopen(residues_path, "w");
            if (residues == 0)
                $fatal(1, "adc_model: cannot open %s", residues_path);
        end
        decisions = 0;
        if ($value$plusargs("decisions=%s", decisions_path)) begin
            decisions = $fopen(decisions_path, "r");
            if (decisions == 0)
                $fatal(1, "adc_model: cannot open %s", decisions_path);
        end
    end

    final begin
        if (residues != 0)
            $fclose(residues);
        if (decisions != 0)
            $fclose(decisions);
    end

    // PARAMETER FILE
    // One "name value" pair a line, named by +model=FILE. A missing or unknown name stops the run.
    task automatic load_parameters;
        string  path, name;
        real    value;
        integer file, fields, found;
        found = 0;
        if (!$value$plusargs("model=%s", path))
            $fatal(1, "adc_model: no parameter file, give +model=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "adc_model: cannot open %s", path);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %f\n", name, value);
            if (fields != 2)
                $fatal(1, "adc_model: %s: unreadable line near '%s'", path, name);
            if (name.substr(0, 9) == "weight_ff_" && name.len() == 11 && name[10] >= "0" && name[10] <= "8") begin
                weight_ff[name[10] - "0"] = value;
                found |= 1 << (name[10] - "0");
            end else if (name == "c_parasitic_ff") begin
                c_parasitic_ff = value;
                found |= 1 << 9;
            end else if (name == "offset_v") begin
                offset_v = value;
                found |= 1 << 10;
            end else if (name == "droop_rate") begin
                droop_rate = value;
                found |= 1 << 11;
            end else if (name == "noise_v") begin
                noise_v = value;
                found |= 1 << 12;
            end else if (name == "temp_c") begin
                temp_c = value;
                found |= 1 << 13;
            end else if (name == "seed") begin
                seed = $rtoi(value);
                found |= 1 << 14;
            end else
                $fatal(1, "adc_model: %s: unknown parameter %s", path, name);
        end
        $fclose(file);
        if (found != 15'h7fff)
            $fatal(1, "adc_model: %s lacks parameters, found mask %h", path, found);
    endtask

    // ARRAY
    function automatic real c_array_ff;
        c_array_ff = 0.0;
        for (int k = 0; k <= 8; k++)
            c_array_ff += weight_ff[k];
    endfunction

    function automatic real bottom(input int k);
        if (sample)
            bottom = vin;
        else if (k == 0)
            bottom = 0.0;
        else
            bottom = dac[k - 1] ? vref : 0.0;
    endfunction

    // top - ref = (sum of w_k * v_bot_k - vin_sampled * sum of w_k) / (C_array + C_parasitic) + droop + kT/C
    function automatic real top_minus_ref;
        real charge;
        if (!floating)
            return 0.0;
        charge = 0.0;
        for (int k = 0; k <= 8; k++)
            charge += weight_ff[k] * (bottom(k) - vin_sampled);
        top_minus_ref = charge / (c_array_ff() + c_parasitic_ff) + v_droop + v_ktc;
    endfunction

    function automatic real gaussian(input real sigma);
        gaussian = sigma * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    // DROOP
    // Leakage follows the top plate's distance from ref, so the held difference decays at droop_rate.
    task automatic advance;
        if (floating)
            v_droop -= droop_rate * diff_held * ($realtime - t_held) * 1.0e-9;
        t_held = $realtime;
        diff_held = top_minus_ref();
    endtask

    // SAMPLING
    // The top plate takes its charge when track falls, with the bottom plates on vin.
    always @(track)
        if (track === 1'b0) begin
            vin_sampled = vin;
            v_droop = 0.0;
            v_ktc = noiseless ? 0.0 : gaussian($sqrt(2.0 * BOLTZMANN * (temp_c + 273.15) / ((c_array_ff() + c_parasitic_ff) * 1.0e-15)));
            floating = 1'b1;
            advance();
        end else begin
            floating = 1'b0;
            advance();
        end

    always @(sample or dac)
        advance();

    // COMPARATOR
    always @(posedge strobe) begin
        real decided;
        advance();
        if (residues != 0)
            $fwrite(residues, "%.9e\n", top_minus_ref());
        if (^{sample, track, dac} === 1'bx)
            comp <= #(T_DECIDE) 1'bx;
        else if (decisions != 0) begin
            if ($fscanf(decisions, "%d\n", replayed) != 1 || (replayed != 0 && replayed != 1))
                $fatal(1, "adc_model: %s holds no decision for this strobe", decisions_path);
            comp <= #(T_DECIDE) replayed[0];
        end else begin
            decided = top_minus_ref() + gaussian(noise_v);
            comp <= #(T_DECIDE) (decided < offset_v);
        end
    end

endmodule
