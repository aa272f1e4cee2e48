`timescale 1ns / 1ps

module sh_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic       TEST_SIDE,
    input  logic [2:0] K,
    output logic       TRACK,
    output logic       STROBE,
    output logic [1:0] SEL
);

    localparam logic [1:0] NORMAL = 2'd0;
    localparam logic [1:0] SAMPLE = 2'd1;
    localparam logic [1:0] HOLD   = 2'd2;

    localparam logic [1:0] SEL_NONE = 2'b00;
    localparam logic [1:0] SEL_OUTP = 2'b01;
    localparam logic [1:0] SEL_OUTN = 2'b10;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] state;
    logic [6:0] count;
    logic [2:0] hold_log2;
    logic [1:0] enable_sync;
    logic [1:0] side_sync;
    logic       test_request;
    logic [1:0] side_select;
    logic       last_period;

    assign reset_n      = reset_sync[1];
    assign test_request = enable_sync[1];
    assign side_select  = side_sync[1] ? SEL_OUTN : SEL_OUTP;
    assign last_period  = ({1'b0, count} == (8'd1 << hold_log2) - 8'd1);

    // every register is clocked on the falling edge, so TRACK and SEL move
    // only while CLK is low and a phi1 is never cut short. RST_N clears them
    // at once, but its release is not timed against CLK and passes two stages
    // before it reaches the rest of the controller.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            enable_sync <= 2'b00;
            side_sync   <= 2'b00;
        end else begin
            enable_sync <= {enable_sync[0], TEST_EN};
            side_sync   <= {side_sync[0], TEST_SIDE};
        end
    end

    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state     <= NORMAL;
            count     <= '0;
            hold_log2 <= '0;
            TRACK     <= 1'b1;
            STROBE    <= 1'b0;
            SEL       <= SEL_NONE;
        end else begin
            case (state)
                // the select settles for one period before the held sample is taken
                NORMAL: begin
                    if (test_request) begin
                        state     <= SAMPLE;
                        hold_log2 <= K;
                        SEL       <= side_select;
                    end
                end

                SAMPLE: begin
                    state  <= HOLD;
                    count  <= '0;
                    TRACK  <= 1'b0;
                    STROBE <= (hold_log2 == 3'd0);
                end

                HOLD: begin
                    if (last_period) begin
                        TRACK  <= 1'b1;
                        STROBE <= 1'b0;
                        if (test_request) begin
                            state     <= SAMPLE;
                            hold_log2 <= K;
                            SEL       <= side_select;
                        end else begin
                            state <= NORMAL;
                            SEL   <= SEL_NONE;
                        end
                    end else begin
                        count  <= count + 7'd1;
                        STROBE <= 1'b1;
                    end
                end

                default: begin
                    state  <= NORMAL;
                    TRACK  <= 1'b1;
                    STROBE <= 1'b0;
                    SEL    <= SEL_NONE;
                end
            endcase
        end
    end

endmodule
