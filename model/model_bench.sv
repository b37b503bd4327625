// Drives coiboot_model with a record of inputs and writes one code a conversion.
`timescale 1ns / 1ps

module model_bench;

    localparam real PERIOD_NS = 62.5;
    localparam real CONVERSION_NS = 16 * PERIOD_NS;

    // STIMULUS SETTINGS
    // +mode=levels reads one vin a line from +levels=FILE and holds each for
    // one conversion; +mode=sine and +mode=ramp make a record of +samples.
    string mode = "sine";
    string levels_path;
    string record_path = "codes.txt";
    integer samples = 1024;
    integer cycles = 479;
    real vref_level = 1.5;
    real vcm_level = 0.8;
    real center = 0.75;
    real amplitude = 0.668;       // -1 dBFS of the 1.5 V range
    real ramp_low = -0.01;
    real ramp_high = 1.51;

    localparam int LEVELS = 0, SINE = 1, RAMP = 2;
    int shape = SINE;             // Icarus cannot switch on a string in a timed loop

    real vin = 0.0;
    real vref;
    real vcm;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b1;
    logic [9:0] code;
    logic valid;

    coiboot_model dut (
        .vin(vin), .vref(vref), .vcm(vcm), .clk(clk), .rst_n(rst_n), .en(en),
        .code(code), .valid(valid)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // LEVELS
    real levels [$];
    real level;
    integer file;
    integer count;
    integer record;

    initial begin
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("record=%s", record_path));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("vref=%f", vref_level));
        void'($value$plusargs("vcm=%f", vcm_level));
        void'($value$plusargs("amplitude=%f", amplitude));
        vref = vref_level;
        vcm = vcm_level;
        center = vref_level / 2.0;
        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "model_bench: cannot write %s", record_path);

        if (mode == "levels") begin
            if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "model_bench: no +levels file");
            file = $fopen(levels_path, "r");
            if (file == 0) $fatal(1, "model_bench: cannot open %s", levels_path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%f\n", level);
                if (count == 1) levels.push_back(level);
                else if (count != -1) $fatal(1, "model_bench: garbled level in %s", levels_path);
            end
            $fclose(file);
            if (levels.size() == 0) $fatal(1, "model_bench: %s holds no level", levels_path);
            samples = levels.size();
            shape = LEVELS;
        end else if (mode == "sine") begin
            shape = SINE;
        end else if (mode == "ramp") begin
            shape = RAMP;
        end else begin
            $fatal(1, "model_bench: unknown mode %s", mode);
        end
    end

    // INPUT
    // The first conversion's track starts one clock after reset; every
    // conversion takes 16 clocks, so conversion k samples near
    // start + 4.5 clocks + k conversions.
    realtime start_ns = 3 * PERIOD_NS;
    real at_ns;
    integer index;

    initial begin
        #(start_ns) rst_n = 1'b1;
    end

    always #1 begin
        at_ns = $realtime - start_ns;
        index = (at_ns < 0.0) ? 0 : $rtoi(at_ns / CONVERSION_NS);
        case (shape)
            LEVELS: vin = levels[(index < levels.size()) ? index : levels.size() - 1];
            SINE: vin = center + amplitude * $sin(2.0 * 3.14159265358979 * cycles * at_ns / (samples * CONVERSION_NS));
            RAMP: vin = ramp_low + (ramp_high - ramp_low) * at_ns / (samples * CONVERSION_NS);
        endcase
    end

    // RECORD
    integer written = 0;

    always @(posedge clk) begin
        if (valid) begin
            $fdisplay(record, "%0d", code);
            written++;
            if (written == samples) begin
                $fclose(record);
                $finish;
            end
        end
    end

endmodule
