// Real-number model of the coiboot converter around its own SAR logic.
`timescale 1ns / 1ps

module coiboot_model (
    input  real        vin,
    input  real        vref,
    input  real        vcm,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    output logic [9:0] code,
    output logic       valid
);

    localparam real BOLTZMANN = 1.380649e-23;

    // FITTED PARAMETERS
    // Defaults are the ideal converter. A fit writes a file of "name value"
    // lines, given as +params=FILE, and +seed=N (N > 0) draws mismatch.
    // +quiet leaves out the kT/C and comparator noise, for a comparison with a
    // transient on the transistors, which has neither.
    real weight [0:10];         // top-plate step over bottom-plate step, bits 0 to 9, then the dummy
    real units_weight [0:10];   // unit count of each plate
    real unit_sigma    = 0.0;   // relative sigma of one unit capacitor
    real pedestal      = 0.0;   // top minus the reference top once both switches open (V)
    real top_drift     = 0.0;   // top minus reference drift after opening (V/ns)
    real tau_track [0:2];       // tracking lag polynomial in vin (ns, ns/V, ns/V2)
    real array_cap     = 5.6e-12;
    real temperature   = 0.0;     // kT/C noise from the fit's temperature only (K)
    real cmp_offset    = 0.0;   // systematic, inputs loaded as in the converter (V)
    real offset_sigma  = 0.0;   // random, one draw a seed (V)
    real cmp_noise     = 0.0;   // input-referred rms, a fresh draw a decision (V)
    real resolve_ns    = 5.0;   // decision time at resolve_mv beyond offset
    real resolve_mv    = 0.7;
    real latch_tau_ns  = 0.2;   // regeneration time constant
    real aperture_ns   = 1.5;   // clk rising to trk_e falling

    integer seed = 0;
    integer noise_seed = 1;
    integer draw_seed;
    real    sample_noise;       // rms of the kT/C draw (V)
    real    decision_noise;     // rms of the comparator's draw (V)

    // SAR LOGIC
    logic       cmp;
    logic       sample;
    logic       park;
    logic       cmp_en;
    logic [9:0] dac;

    coiboot_sar sar (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp),
        .sample(sample), .park(park), .cmp_en(cmp_en),
        .dac(dac), .code(code), .valid(valid)
    );

    // GAUSSIAN DRAWS
    // One stream for the seed's mismatch, one for noise.
    function real mismatch_draw();
        mismatch_draw = $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
    endfunction

    function real noise_draw();
        noise_draw = $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // PARAMETER FILE
    task automatic load(input string path);
        integer file;
        integer count;
        string  name;
        real    value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "coiboot_model: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2) set(name, value);
            else if (count > 0) $fatal(1, "coiboot_model: garbled line in %s", path);
        end
        $fclose(file);
    endtask

    // Icarus cannot switch on a string, so the names are compared in turn.
    task automatic set(input string name, input real value);
        if (name == "w0") weight[0] = value;
        else if (name == "w1") weight[1] = value;
        else if (name == "w2") weight[2] = value;
        else if (name == "w3") weight[3] = value;
        else if (name == "w4") weight[4] = value;
        else if (name == "w5") weight[5] = value;
        else if (name == "w6") weight[6] = value;
        else if (name == "w7") weight[7] = value;
        else if (name == "w8") weight[8] = value;
        else if (name == "w9") weight[9] = value;
        else if (name == "wd") weight[10] = value;
        else if (name == "unit_sigma") unit_sigma = value;
        else if (name == "pedestal") pedestal = value;
        else if (name == "top_drift") top_drift = value;
        else if (name == "tau0") tau_track[0] = value;
        else if (name == "tau1") tau_track[1] = value;
        else if (name == "tau2") tau_track[2] = value;
        else if (name == "array_cap") array_cap = value;
        else if (name == "temperature") temperature = value;
        else if (name == "cmp_offset") cmp_offset = value;
        else if (name == "offset_sigma") offset_sigma = value;
        else if (name == "cmp_noise") cmp_noise = value;
        else if (name == "resolve_ns") resolve_ns = value;
        else if (name == "resolve_mv") resolve_mv = value;
        else if (name == "latch_tau_ns") latch_tau_ns = value;
        else if (name == "aperture_ns") aperture_ns = value;
        else $fatal(1, "coiboot_model: unknown parameter %s", name);
    endtask

    // SET-UP
    // The ideal array: 2^k units on bit k, one dummy unit, no top parasitic.
    string params_path;
    real   offset;

    initial begin
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            units_weight[bit_index] = 2.0 ** bit_index;
            weight[bit_index] = units_weight[bit_index] / 1024.0;
        end
        units_weight[10] = 1.0;
        weight[10] = 1.0 / 1024.0;
        tau_track[0] = 0.0;
        tau_track[1] = 0.0;
        tau_track[2] = 0.0;

        if ($value$plusargs("params=%s", params_path)) load(params_path);
        void'($value$plusargs("seed=%d", seed));
        noise_seed = 7919 + seed;
        offset = cmp_offset;
        sample_noise = $sqrt(2.0 * BOLTZMANN * temperature / array_cap);
        decision_noise = cmp_noise;
        if ($test$plusargs("quiet")) begin
            sample_noise = 0.0;
            decision_noise = 0.0;
        end

        // Each plate's units are drawn together: the sum of n independent
        // units has a relative sigma of unit_sigma / sqrt(n).
        if (seed > 0) begin
            draw_seed = seed;
            for (int plate = 0; plate < 11; plate++)
                weight[plate] = weight[plate] * (1.0 + unit_sigma / $sqrt(units_weight[plate]) * mismatch_draw());
            offset = cmp_offset + offset_sigma * mismatch_draw();
        end
    end

    // INPUT SLOPE
    // The sampler lags vin by tau(vin) dvin/dt, so the slope is kept from the
    // last change of vin. A vin that has not moved for STILL_NS is held, so a
    // step long before the sampling instant leaves no slope.
    localparam real STILL_NS = 5.0;
    real    vin_last = 0.0;
    real    slope = 0.0;      // V/ns
    realtime changed_at = 0.0;

    always @(vin) begin
        if ($realtime > changed_at) slope = (vin - vin_last) / ($realtime - changed_at);
        vin_last = vin;
        changed_at = $realtime;
    end

    // SAMPLING
    // Bottom-plate sampling: the charge is fixed as the top switch opens,
    // aperture_ns after the rising edge that drops sample.
    real     sampled;
    realtime sampled_at;
    real     lag_ns;

    always @(negedge sample) begin
        #(aperture_ns);
        lag_ns = tau_track[0] + tau_track[1] * vin + tau_track[2] * vin * vin;
        if ($realtime - changed_at > STILL_NS) slope = 0.0;
        sampled = vin - lag_ns * slope
                + sample_noise * noise_draw();
        sampled_at = $realtime;
    end

    // CHARGE REDISTRIBUTION
    // Each bit's plate is at vref or ground, the dummy is grounded. The
    // reference array's plates never move.
    function automatic real top_over_reference(input logic [9:0] trial);
        real sum;
        sum = 0.0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            sum += weight[bit_index] * ((trial[bit_index] ? vref : 0.0) - sampled);
        sum += weight[10] * (0.0 - sampled);
        return sum + pedestal + top_drift * ($realtime - sampled_at);
    endfunction

    // COMPARATOR
    // It evaluates on the falling edge while cmp_en is high. The decision time
    // grows as ln(1/overdrive); one not made by the next rising edge leaves
    // cmp as it was.
    real difference;
    real decide_ns;
    real half_period_ns = 31.25;
    realtime fell_at;
    realtime rose_at = 0.0;

    always @(posedge clk) begin
        if (rose_at > 0.0) half_period_ns = $realtime - fell_at;
        rose_at = $realtime;
    end

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp <= 1'b0;
        end else begin
            fell_at = $realtime;
            if (cmp_en) begin
                difference = top_over_reference(dac) - offset + decision_noise * noise_draw();
                decide_ns = resolve_ns + latch_tau_ns * $ln(resolve_mv * 1.0e-3 / ($abs(difference) + 1.0e-12));
                if (decide_ns < 0.1) decide_ns = 0.1;
                if (decide_ns < half_period_ns) cmp <= #(decide_ns) (difference > 0.0);
            end
        end
    end

endmodule
