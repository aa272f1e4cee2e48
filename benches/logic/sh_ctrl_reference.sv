`timescale 1ns / 1ps

// cycle-level model of the controller, written from its state table
module sh_ctrl_reference (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic       TEST_SIDE,
    input  logic [2:0] K,
    output logic       TRACK,
    output logic       STROBE,
    output logic [1:0] SEL
);

    typedef enum logic [1:0] {NORMAL, SAMPLE, HOLD} mode_t;

    mode_t       mode;
    int unsigned held;
    int unsigned hold_length;
    logic        side;
    logic [1:0]  released_edges;
    logic [1:0]  enable_delay;
    logic [1:0]  side_delay;

    // falling edges since RST_N rose, up to two
    always @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            released_edges <= 0;
        else if (released_edges != 2)
            released_edges <= released_edges + 1;
    end

    always @(negedge CLK or negedge RST_N) begin
        if (!RST_N || released_edges != 2) begin
            mode         <= NORMAL;
            held         <= 0;
            hold_length  <= 1;
            side         <= 0;
            enable_delay <= 0;
            side_delay   <= 0;
        end else begin
            enable_delay <= {enable_delay[0], TEST_EN};
            side_delay   <= {side_delay[0], TEST_SIDE};

            case (mode)
                NORMAL:
                    if (enable_delay[1]) begin
                        mode        <= SAMPLE;
                        hold_length <= 1 << K;
                        side        <= side_delay[1];
                    end

                SAMPLE: begin
                    mode <= HOLD;
                    held <= 0;
                end

                HOLD:
                    if (held + 1 < hold_length) begin
                        held <= held + 1;
                    end else if (enable_delay[1]) begin
                        mode        <= SAMPLE;
                        hold_length <= 1 << K;
                        side        <= side_delay[1];
                    end else begin
                        mode <= NORMAL;
                    end
            endcase
        end
    end

    // outputs follow the state table
    always_comb begin
        TRACK  = (mode != HOLD);
        STROBE = (mode == HOLD) && (held >= 1 || hold_length == 1);
        SEL    = (mode == NORMAL) ? 2'b00 : (side ? 2'b10 : 2'b01);
    end

endmodule
