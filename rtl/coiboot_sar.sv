// Successive-approximation control for the coiboot converter, 16 clock cycles a conversion.
`timescale 1ns / 1ps

module coiboot_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,      // top plate above vcm: clear the trial bit
    output logic       sample,
    output logic       park,
    output logic       cmp_en,
    output logic [9:0] dac,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [3:0] PARKED    = 4'd15;
    localparam logic [3:0] LAST_TRACK = 4'd3;
    localparam logic [3:0] MSB_TRIAL = 4'd4;
    localparam logic [3:0] LAST_BIT  = 4'd14;

    logic [3:0] state;
    logic [9:0] trial;      // one-hot, the bit under test
    logic [9:0] decided;

    assign decided = (cmp ? dac & ~trial : dac) | (trial >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= PARKED;
            sample <= 1'b0;
            park   <= 1'b1;
            cmp_en <= 1'b0;
            dac    <= 10'd0;
            trial  <= 10'd0;
            code   <= 10'd0;
            valid  <= 1'b0;
        end else if (!en && state != PARKED) begin
            // abandon the conversion and park
            state  <= PARKED;
            sample <= 1'b0;
            park   <= 1'b1;
            cmp_en <= 1'b0;
            valid  <= 1'b0;
        end else begin
            valid <= 1'b0;
            case (state)
                PARKED: begin
                    if (en) begin
                        state  <= 4'd0;
                        sample <= 1'b1;
                        park   <= 1'b0;
                    end
                end

                LAST_TRACK: begin
                    state  <= MSB_TRIAL;
                    sample <= 1'b0;
                    dac    <= 10'b10_0000_0000;
                    trial  <= 10'b10_0000_0000;
                end

                MSB_TRIAL: begin
                    state  <= state + 4'd1;
                    cmp_en <= 1'b1;
                end

                LAST_BIT: begin
                    state  <= PARKED;
                    dac    <= decided;
                    trial  <= 10'd0;
                    code   <= decided;
                    valid  <= 1'b1;
                    park   <= 1'b1;
                    cmp_en <= 1'b0;
                end

                default: begin
                    state <= state + 4'd1;
                    if (state > MSB_TRIAL) begin
                        dac   <= decided;
                        trial <= trial >> 1;
                    end
                end
            endcase
        end
    end

endmodule
