// Reset test of coiboot_sar, failing on any output left unknown while rst_n is low.
`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD_NS = 62.5;

    logic clk;
    logic rst_n;
    logic en;
    logic cmp;
    logic sample;
    logic park;
    logic cmp_en;
    logic [9:0] dac;
    logic [9:0] code;
    logic valid;

    coiboot_sar dut (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp),
        .sample(sample), .park(park), .cmp_en(cmp_en),
        .dac(dac), .code(code), .valid(valid)
    );

    // LOOKS
    int unknowns = 0;
    int looks = 0;

    task automatic look(input string when);
        int count;
        if (rst_n !== 1'b0) $fatal(1, "reset_test: a look with rst_n at %b", rst_n);
        count = $countbits({sample, park, cmp_en, dac, code, valid}, 1'bx, 1'bz);
        looks++;
        if (count > 0) begin
            unknowns += count;
            $display("FAIL %.2f ns, %s: %0d output bits unknown (sample %b, park %b, cmp_en %b, dac %b, code %b, valid %b)",
                     $realtime, when, count, sample, park, cmp_en, dac, code, valid);
        end
    endtask

    task automatic half_cycles(input int count, input string when);
        repeat (count) begin
            #(PERIOD_NS / 2) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
            #1 look(when);
        end
    endtask

    int seed = 11;

    initial begin
        // POWER-UP WITH UNKNOWN INPUTS
        // rst_n falls from x with clk, en and cmp still unknown.
        #5 rst_n = 1'b0;
        #0.5 look("power-up, clk, en and cmp unknown");
        #10 look("power-up, clk, en and cmp unknown");
        clk = 1'b0;
        #1 look("clk low, en and cmp unknown");
        clk = 1'b1;
        #1 look("clk rising, en and cmp unknown");
        clk = 1'bx;
        #1 look("clk back to unknown");
        clk = 1'b0;
        half_cycles(8, "clk running, en and cmp unknown");

        // KNOWN INPUTS
        en = 1'b1;
        cmp = 1'b0;
        half_cycles(6, "en high, cmp low");
        cmp = 1'b1;
        half_cycles(6, "en high, cmp high");
        en = 1'b0;
        half_cycles(6, "en low");

        // RESET IN THE MIDDLE OF A CONVERSION
        // The logic runs with random decisions, then rst_n falls between edges
        // and every input but rst_n goes unknown.
        en = 1'b1;
        #5 rst_n = 1'b1;
        repeat (84) begin
            #(PERIOD_NS / 2) clk = ~clk;
            if (clk == 1'b0) cmp = $random(seed) & 1;
        end
        #7 rst_n = 1'b0;
        #0.1 look("rst_n fallen mid-conversion");
        en = 1'bx;
        cmp = 1'bx;
        #1 look("mid-conversion, en and cmp unknown");
        half_cycles(8, "clk running, en and cmp unknown");
        clk = 1'bx;
        #1 look("clk unknown");
        #20 look("clk unknown");

        $display("reset_samples = %0d", looks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
