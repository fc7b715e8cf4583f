// -----------------------------------------------------------------------------
// reset_tb.sv     Unknown outputs of the search after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam realtime PERIOD       = 1.0e9 / 32768.0;
    localparam realtime QUARTER      = PERIOD / 4.0;
    localparam realtime READY_AFTER  = 110.0e3;
    localparam realtime DECIDE_AFTER = 3000.0;
    localparam realtime DONE_LIMIT   = 5.0e6;
    localparam int      OUTPUTS      = 13;

    // ---- device under test, every flop unknown
    logic       clk   = 1'b0;
    logic       en    = 1'bx;
    logic       ready = 1'bx;
    logic       cmp   = 1'bx;
    logic [5:0] code;
    logic       done, strobe, rst, az, cal, yrel, hprel;

    sar dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // ---- comparator
    // Its latch holds an unknown state until the first strobe, and again
    // once the search is done and the comparator is off.
    bit [5:0] decisions = 6'b101100;
    int       strobes   = 0;

    always @(posedge strobe) begin
        #(DECIDE_AFTER);
        cmp = decisions[strobes % 6];
        strobes++;
    end

    always @(posedge done) begin
        #(DECIDE_AFTER);
        cmp = 1'bx;
    end

    // ---- judged window
    // Judging starts on the first clock edge after en is driven low from
    // unknown. en is the search's only reset, and the channel holds it low
    // from power-up, so from that edge on every output must be known while
    // the clock runs, whatever the unpowered bias and comparator give on
    // ready and cmp.
    bit                 judging = 0;
    logic [OUTPUTS-1:0] unknown = '0;
    realtime            first_unknown [OUTPUTS];
    string              names [OUTPUTS] = '{"hprel", "yrel", "cal", "az", "rst", "strobe", "done",
                                            "code[0]", "code[1]", "code[2]", "code[3]", "code[4]", "code[5]"};

    task automatic judge;
        logic [OUTPUTS-1:0] outputs;
        outputs = {code, done, strobe, rst, az, cal, yrel, hprel};
        if (!judging) return;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(outputs[index]) && !unknown[index]) begin
                unknown[index]       = 1'b1;
                first_unknown[index] = $realtime;
            end
    endtask

    always @(code, done, strobe, rst, az, cal, yrel, hprel) judge;

    always @(posedge clk) begin
        #1;
        judge;
        #(PERIOD / 2.0);
        judge;
    end

    // ---- sequence
    task automatic wait_periods(input int count);
        repeat (count) @(posedge clk);
        #(QUARTER);
    endtask

    initial begin
        realtime enabled_at;
        int      count;

        // en low from unknown before the first clock edge, while every flop
        // is still unknown
        #(QUARTER);
        en = 1'b0;
        @(posedge clk);
        judging = 1;
        judge;
        wait_periods(4);

        // en pulse shorter than its synchroniser
        en = 1'b1;
        #(PERIOD * 1.5);
        en = 1'b0;
        wait_periods(3);

        // whole search, ready from the bias after its start-up
        en    = 1'b1;
        ready = 1'b0;
        enabled_at = $realtime;
        #(READY_AFTER);
        ready = 1'b1;
        while (done !== 1'b1 && $realtime - enabled_at < DONE_LIMIT) @(posedge clk);
        if (done !== 1'b1) $fatal(1, "done never came, so the run after reset is not judged");
        wait_periods(10);

        // end of the pulse, bias off
        en = 1'b0;
        #1000.0;
        ready = 1'bx;
        wait_periods(4);

        count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if (unknown[index]) begin
                count++;
                $display("UNKNOWN %s from %0.3f us", names[index], first_unknown[index] / 1000.0);
            end
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
