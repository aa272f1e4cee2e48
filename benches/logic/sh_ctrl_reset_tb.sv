`timescale 1ns / 1ps

module sh_ctrl_reset_tb;

    localparam int MAX_CYCLES = 200;

    logic       CLK;
    logic       RST_N;
    logic       TEST_EN;
    logic       TEST_SIDE;
    logic [2:0] K;

    logic       TRACK, STROBE;
    logic [1:0] SEL;

    int unknowns = 0;
    int cycles = 0;

    sh_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .TEST_EN(TEST_EN), .TEST_SIDE(TEST_SIDE), .K(K),
        .TRACK(TRACK), .STROBE(STROBE), .SEL(SEL)
    );

    task automatic count_unknowns(string moment);
        logic [3:0] outputs;
        int found;
        outputs = {TRACK, STROBE, SEL};
        found = 0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                found++;
        if (found > 0)
            $display("unknown output at %0t ps (%s): TRACK %b STROBE %b SEL %b",
                     $realtime, moment, TRACK, STROBE, SEL);
        unknowns += found;
    endtask

    task automatic after_falling_edges(int count, string moment);
        repeat (count) @(negedge CLK);
        #1 count_unknowns(moment);
    endtask

    // the clock starts from an unknown level at 20 ns
    initial begin
        #20 CLK = 1'b1;
        forever begin
            #12.5 CLK = ~CLK;
            if (CLK == 1'b0) begin
                cycles++;
                if (cycles >= MAX_CYCLES)
                    $fatal(1, "no end after %0d clock cycles", MAX_CYCLES);
            end
        end
    end

    initial begin
        // reset with every input still unknown
        #10 RST_N = 1'b0;
        #0.5 count_unknowns("assertion, no clock");
        after_falling_edges(1, "first edge in reset");
        after_falling_edges(2, "third edge in reset");

        // release between edges, inputs known from here on
        @(posedge CLK);
        #3 RST_N = 1'b1;
        TEST_EN = 1'b0;
        TEST_SIDE = 1'b0;
        K = 3'd1;
        #1 count_unknowns("release");
        after_falling_edges(1, "first edge after release");
        after_falling_edges(1, "second edge after release");
        after_falling_edges(1, "third edge after release");

        // a test hold once out of reset
        TEST_EN = 1'b1;
        repeat (12) after_falling_edges(1, "test hold");
        TEST_EN = 1'b0;
        repeat (8) after_falling_edges(1, "return to normal");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
