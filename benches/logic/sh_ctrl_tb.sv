`timescale 1ns / 1ps

module sh_ctrl_tb;

    localparam int MAX_CYCLES = 20000;
    localparam int MAX_REPORTS = 20;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       TEST_EN = 1'b0;
    logic       TEST_SIDE = 1'b0;
    logic [2:0] K = 3'd0;

    logic       TRACK, STROBE;
    logic [1:0] SEL;
    logic       expected_track, expected_strobe;
    logic [1:0] expected_sel;

    int failures = 0;
    int cycles = 0;
    int seed = 7;
    int holds_seen [2][8];
    bit dropped_in_hold = 0;
    bit raised_in_hold = 0;
    bit reset_in_hold = 0;

    sh_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .TEST_EN(TEST_EN), .TEST_SIDE(TEST_SIDE), .K(K),
        .TRACK(TRACK), .STROBE(STROBE), .SEL(SEL)
    );

    sh_ctrl_reference reference (
        .CLK(CLK), .RST_N(RST_N), .TEST_EN(TEST_EN), .TEST_SIDE(TEST_SIDE), .K(K),
        .TRACK(expected_track), .STROBE(expected_strobe), .SEL(expected_sel)
    );

    // 40 MHz, the active edge is the falling one at every multiple of 25 ns
    always #12.5 CLK = ~CLK;

    task automatic report(string name, string value, string expected);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("mismatch at %0t ps: %s is %s, reference %s", $realtime, name, value, expected);
    endtask

    task automatic compare();
        if (TRACK !== expected_track || $isunknown(TRACK))
            report("TRACK", $sformatf("%b", TRACK), $sformatf("%b", expected_track));
        if (STROBE !== expected_strobe || $isunknown(STROBE))
            report("STROBE", $sformatf("%b", STROBE), $sformatf("%b", expected_strobe));
        if (SEL !== expected_sel || $isunknown(SEL))
            report("SEL", $sformatf("%b", SEL), $sformatf("%b", expected_sel));
    endtask

    // checks in the middle of every period, half a period after the active edge
    always @(posedge CLK) begin
        cycles++;
        compare();

        if (!expected_track && reference.held == 0)
            holds_seen[reference.side][$clog2(reference.hold_length)]++;

        if (cycles >= MAX_CYCLES)
            $fatal(1, "no end after %0d clock cycles", MAX_CYCLES);
    end

    // a random point of a period that never falls on a clock edge
    task automatic somewhere_in_period();
        @(posedge CLK);
        #(1 + {$random(seed)} % 24);
    endtask

    task automatic wait_periods(int count);
        repeat (count) @(posedge CLK);
        #(1 + {$random(seed)} % 24);
    endtask

    task automatic wait_for_hold();
        wait (expected_track === 1'b0);
        #(1 + {$random(seed)} % 24);
    endtask

    task automatic wait_for_normal();
        wait (expected_track === 1'b1 && expected_sel === 2'b00);
        wait_periods(2);
    endtask

    task automatic reset_pulse(int periods, real release_offset);
        RST_N = 1'b0;
        #1 compare();
        repeat (periods) @(posedge CLK);
        #(release_offset) RST_N = 1'b1;
    endtask

    initial begin
        // reset from an edge of its own, released between clock edges
        #1 RST_N = 1'b0;
        #36.3 RST_N = 1'b1;
        wait_periods(4);

        // one hold for every K and side, inputs moved and TEST_EN dropped inside it
        for (int side = 0; side < 2; side++) begin
            for (int log2 = 0; log2 < 8; log2++) begin
                K = log2;
                TEST_SIDE = side;
                somewhere_in_period();
                TEST_EN = 1'b1;
                wait_for_hold();
                K = $random(seed);
                TEST_SIDE = ~TEST_SIDE;
                TEST_EN = 1'b0;
                if (!expected_track)
                    dropped_in_hold = 1;
                wait_for_normal();
            end
        end

        // TEST_EN dropped and raised again inside one long hold
        K = 3'd5;
        TEST_SIDE = 1'b0;
        TEST_EN = 1'b1;
        wait_for_hold();
        wait_periods(3);
        TEST_EN = 1'b0;
        wait_periods(10);
        TEST_EN = 1'b1;
        if (!expected_track)
            raised_in_hold = 1;
        K = 3'd1;
        wait (expected_track === 1'b1);
        wait_for_hold();
        TEST_EN = 1'b0;
        wait_for_normal();

        // back-to-back holds, K and side changed inside each
        TEST_EN = 1'b1;
        repeat (40) begin
            wait_for_hold();
            K = {$random(seed)} % 6;
            TEST_SIDE = $random(seed);
            wait (expected_track === 1'b1);
        end
        TEST_EN = 1'b0;
        wait_for_normal();

        // reset inside a hold, released mid-period and just before an active edge
        K = 3'd4;
        TEST_EN = 1'b1;
        wait_for_hold();
        wait_periods(5);
        if (!expected_track)
            reset_in_hold = 1;
        reset_pulse(3, 5.0);
        wait_for_hold();
        wait_periods(2);
        reset_pulse(1, 12.3);
        wait_for_hold();
        TEST_EN = 1'b0;
        wait_for_normal();

        // random inputs at random times, with an occasional reset
        repeat (4000) begin
            somewhere_in_period();
            case ({$random(seed)} % 16)
                0, 1:    TEST_EN = ~TEST_EN;
                2, 3:    K = $random(seed);
                4:       TEST_SIDE = ~TEST_SIDE;
                5:       if ({$random(seed)} % 40 == 0) reset_pulse({$random(seed)} % 3, {$random(seed)} % 25);
                default: ;
            endcase
        end
        TEST_EN = 1'b0;
        wait_for_normal();

        // the stimulus must have reached every case
        for (int side = 0; side < 2; side++)
            for (int log2 = 0; log2 < 8; log2++)
                if (holds_seen[side][log2] == 0) begin
                    failures++;
                    $display("not covered: hold with K %0d on side %0d", log2, side);
                end
        if (!dropped_in_hold || !raised_in_hold || !reset_in_hold) begin
            failures++;
            $display("not covered: TEST_EN dropped, TEST_EN raised or reset inside a hold");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
