// Self-checking bench of coiboot_sar inside the ideal coiboot_model.
`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD_NS = 62.5;
    localparam real CONVERSION_NS = 16 * PERIOD_NS;
    localparam real VREF = 1.5;
    localparam real LSB = VREF / 1024.0;
    localparam int  PARKED = 15;
    localparam int  RAMP_CONVERSIONS = 2048;
    localparam int  SINE_CONVERSIONS = 1024;
    localparam int  SINE_CYCLES = 479;
    localparam int  CYCLE_LIMIT = 60000;

    // The model sums the plate charges in floating point, so a sample within
    // this distance of a code edge may fall to either side of it.
    localparam real EDGE_TOLERANCE_V = 1.0e-9;

    localparam int RAMP = 0, SINE = 1, LEVEL = 2;

    real vin = 0.0;
    real vref = VREF;
    real vcm = 0.8;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b1;
    logic [9:0] code;
    logic valid;

    coiboot_model dut (
        .vin(vin), .vref(vref), .vcm(vcm), .clk(clk), .rst_n(rst_n), .en(en),
        .code(code), .valid(valid)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // FAILURES
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %.2f ns: %s", $realtime, message);
    endtask

    // INPUT
    int shape = LEVEL;
    real level = 0.0;
    realtime shape_start = 0.0;
    real at_ns;

    always #1 begin
        at_ns = $realtime - shape_start;
        case (shape)
            RAMP: vin = -0.01 + 1.52 * at_ns / (RAMP_CONVERSIONS * CONVERSION_NS);
            SINE: vin = 0.75 + 0.668 * $sin(2.0 * 3.14159265358979 * SINE_CYCLES * at_ns / (SINE_CONVERSIONS * CONVERSION_NS));
            LEVEL: vin = level;
        endcase
    end

    // EXPECTED SEQUENCE
    // state is s of the timing table, advanced on each rising edge from the
    // inputs just before it. finished marks the valid cycle of a whole conversion.
    int state = PARKED;
    bit finished = 1'b0;
    bit in_reset = 1'b0;
    logic [9:0] decisions;
    logic [9:0] expected_code = 10'd0;
    int conversions = 0;
    int cycles = 0;
    int since_valid = 0;
    bit interval_known = 1'b0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) $fatal(1, "logic_bench: still running after %0d cycles", CYCLE_LIMIT);

        if (rst_n === 1'b1) begin
            if (state >= 5 && state <= 14) decisions[14 - state] = !dut.cmp;
            finished = 1'b0;
            if (!en && state != PARKED) begin
                state = PARKED;
                interval_known = 1'b0;
            end else if (state == PARKED) begin
                if (en) state = 0;
                else interval_known = 1'b0;
            end else begin
                finished = (state == 14);
                state++;
            end
        end

        #1 check_cycle();
    end

    // RESET
    always @(negedge rst_n) begin
        in_reset = 1'b1;
        state = PARKED;
        finished = 1'b0;
        decisions = 'x;
        expected_code = 10'd0;
        interval_known = 1'b0;
        #0.1 check_outputs("as reset falls");
    end

    always @(posedge rst_n) in_reset = 1'b0;

    // OUTPUTS AGAINST THE TIMING TABLE
    function automatic logic [9:0] trial_pattern(input int trial_bit);
        logic [9:0] pattern;
        pattern = 10'd0;
        for (int bit_index = 9; bit_index > trial_bit; bit_index--) pattern[bit_index] = decisions[bit_index];
        pattern[trial_bit] = 1'b1;
        return pattern;
    endfunction

    task automatic expect_bit(input string name, input logic seen, input logic wanted, input string where);
        if (seen !== wanted) fail($sformatf("%s, %s is %b where %b is expected", where, name, seen, wanted));
    endtask

    task automatic check_outputs(input string where);
        expect_bit("sample", dut.sample, state <= 3, where);
        expect_bit("park", dut.park, state == PARKED, where);
        expect_bit("cmp_en", dut.cmp_en, state >= 5 && state <= 14, where);
        expect_bit("valid", valid, finished, where);

        if (state == 4 && dut.dac !== 10'b10_0000_0000)
            fail($sformatf("%s, dac is %b on the MSB trial", where, dut.dac));
        if (state >= 5 && state <= 14 && dut.dac !== trial_pattern(14 - state))
            fail($sformatf("%s, dac is %b where %b is expected", where, dut.dac, trial_pattern(14 - state)));
        if (in_reset && dut.dac !== 10'd0)
            fail($sformatf("%s, dac is %b in reset", where, dut.dac));
        if (code !== expected_code)
            fail($sformatf("%s, code is %0d where %0d is expected", where, code, expected_code));
    endtask

    // RAMP CODES
    bit ramp_running = 1'b0;
    bit seen [0:1023];
    int ramp_count = 0;
    int sine_count = 0;

    // A finished code must equal the decisions that the logic captured, and
    // the ideal quantisation of the model's held sample.
    task automatic check_cycle();
        string where;
        int ideal;

        where = $sformatf("s %0d", state);
        if (finished) begin
            expected_code = decisions;
            conversions++;
            if (ramp_running) begin
                ramp_count++;
                if (!$isunknown(code)) seen[code] = 1'b1;
            end
            if (shape == SINE) sine_count++;
            ideal = (dut.sampled < 0.0) ? 0 : $rtoi(dut.sampled / LSB);
            if (ideal > 1023) ideal = 1023;
            if (!$isunknown(code)
                && ((code != 0 && dut.sampled < code * LSB - EDGE_TOLERANCE_V)
                    || (code != 1023 && dut.sampled >= (code + 1) * LSB + EDGE_TOLERANCE_V)))
                fail($sformatf("code %0d for a held %.6f V, ideally %0d", code, dut.sampled, ideal));
        end
        check_outputs(where);

        // VALID INTERVAL
        since_valid++;
        if (valid === 1'b1) begin
            if (interval_known && since_valid != 16)
                fail($sformatf("valid %0d cycles after the last one", since_valid));
            since_valid = 0;
            interval_known = 1'b1;
        end
    endtask

    // EDGES ONLY
    // Outside reset every output must move at a rising clock edge.
    realtime rose_at = -1.0;

    always @(posedge clk) rose_at = $realtime;

    always @(dut.sample or dut.park or dut.cmp_en or dut.dac or code or valid) begin
        if (rst_n === 1'b1 && $realtime != rose_at)
            fail($sformatf("an output moved %.3f ns after the rising edge", $realtime - rose_at));
    end

    // STIMULUS STEPS
    task automatic wait_state(input int wanted);
        do begin
            @(posedge clk);
            #5;
        end while (state != wanted);
    endtask

    task automatic wait_conversions(input int count);
        int target;
        target = conversions + count;
        while (conversions < target) @(negedge clk);
    endtask

    task automatic drop_enable(input int at_state, input int low_cycles, input real new_level);
        wait_state(at_state);
        @(negedge clk);
        en = 1'b0;
        level = new_level;
        repeat (low_cycles) @(negedge clk);
        en = 1'b1;
        wait_conversions(2);
    endtask

    task automatic pulse_reset(input int at_state, input real after_edge_ns, input int low_cycles, input real new_level);
        wait_state(at_state);
        #(after_edge_ns - 5.0);
        rst_n = 1'b0;
        level = new_level;
        repeat (low_cycles) @(negedge clk);
        rst_n = 1'b1;
        wait_conversions(2);
    endtask

    // RUN
    int missing;
    int first_missing;

    initial begin
        // power-on reset, falling before the first clock edge
        #10 rst_n = 1'b0;
        repeat (3) @(negedge clk);

        // ramp slightly past both ends, about half an LSB a conversion
        shape_start = $realtime;
        shape = RAMP;
        ramp_running = 1'b1;
        rst_n = 1'b1;
        repeat (RAMP_CONVERSIONS * 16) @(posedge clk);
        @(negedge clk);
        ramp_running = 1'b0;
        if (ramp_count != RAMP_CONVERSIONS)
            fail($sformatf("%0d conversions on the ramp where %0d are expected", ramp_count, RAMP_CONVERSIONS));
        missing = 0;
        first_missing = -1;
        for (int value = 0; value < 1024; value++) begin
            if (!seen[value]) begin
                missing++;
                if (first_missing < 0) first_missing = value;
            end
        end
        if (missing > 0) fail($sformatf("%0d codes never came on the ramp, the first %0d", missing, first_missing));

        // sine at -1 dBFS, running on from the ramp without a break
        shape_start = $realtime;
        shape = SINE;
        repeat (SINE_CONVERSIONS * 16) @(posedge clk);
        @(negedge clk);
        if (sine_count != SINE_CONVERSIONS)
            fail($sformatf("%0d conversions on the sine where %0d are expected", sine_count, SINE_CONVERSIONS));

        // en dropped in track, on the MSB trial, mid-bits, on the last bit and with valid high
        level = 0.4321;
        shape = LEVEL;
        drop_enable(2, 3, 1.2345);
        drop_enable(4, 1, 0.0123);
        drop_enable(9, 5, 1.4987);
        drop_enable(14, 2, 0.7502);
        drop_enable(PARKED, 4, 0.2468);

        // reset in the high and low halves of a cycle, mid-bits, in track and with valid high
        pulse_reset(9, 12.0, 3, 1.1111);
        pulse_reset(11, 45.0, 2, 0.6543);
        pulse_reset(1, 40.0, 1, 0.0500);
        pulse_reset(PARKED, 20.0, 2, 1.4500);

        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
