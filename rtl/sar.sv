// -----------------------------------------------------------------------------
// sar.sv          successive-approximation search for the DAC code
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done,
    output logic       strobe,
    output logic       rst,
    output logic       az,
    output logic       cal,
    output logic       yrel,
    output logic       hprel
);

    // ---- trial timing, in clock periods
    // Every trial returns the replica output to inn, auto-zeroes, releases
    // and integrates, so that each starts from the same settled state. The
    // wait is 9 periods because the replica's unit takes about 50 us to
    // power up from cal before its auto-zero can settle.
    localparam int WAIT_PERIODS    = 9;
    localparam int AZ_FIRST        = 1;
    localparam int AZ_PERIODS      = 3;
    localparam int RESET_PERIODS   = 5;
    localparam int TRIAL_PERIODS   = 12;

    typedef enum logic [1:0] {IDLE, WAIT, TRIAL, DONE} state_t;

    // ---- synchronisers
    // en clears its own pair at once and is released two edges later, and
    // the released en_sync is the reset of everything else.

    logic en_meta, en_sync;
    logic ready_meta, ready_sync;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    always_ff @(posedge clk or negedge en_sync) begin
        if (!en_sync) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
        end else begin
            ready_meta <= ready;
            ready_sync <= ready_meta;
        end
    end

    // ---- sequencer

    state_t     state;
    logic [3:0] count;
    logic [5:0] trial_bit;

    always_ff @(posedge clk or negedge en_sync) begin
        if (!en_sync) begin
            state     <= IDLE;
            count     <= '0;
            trial_bit <= '0;
            code      <= '0;
            done      <= 1'b0;
            strobe    <= 1'b0;
            rst       <= 1'b0;
            az        <= 1'b0;
        end else if (!ready_sync) begin
            // The DAC holds the first trial's code from here on, so the
            // replica auto-zeroes at that tail current through the wait.
            state     <= WAIT;
            count     <= '0;
            trial_bit <= '0;
            code      <= 6'b100000;
            done      <= 1'b0;
            strobe    <= 1'b0;
            rst       <= 1'b1;
            az        <= 1'b0;
        end else begin
            case (state)
                IDLE, WAIT: begin
                    // The replica auto-zeroes from the wait's second period
                    // on, so its hold capacitor is settled before the trial.
                    az <= 1'b1;
                    if (count == 4'(WAIT_PERIODS - 1)) begin
                        state     <= TRIAL;
                        count     <= '0;
                        trial_bit <= 6'b100000;
                        code      <= 6'b100000;
                        az        <= 1'b0;
                    end else begin
                        state <= WAIT;
                        count <= count + 4'd1;
                    end
                end

                TRIAL: begin
                    if (count == 4'(TRIAL_PERIODS - 1)) begin
                        count     <= '0;
                        trial_bit <= trial_bit >> 1;
                        code      <= (cmp ? code & ~trial_bit : code) | (trial_bit >> 1);
                        strobe    <= 1'b0;
                        rst       <= 1'b1;
                        if (trial_bit[0]) begin
                            state <= DONE;
                            done  <= 1'b1;
                        end
                    end else begin
                        count  <= count + 4'd1;
                        az     <= count + 4'd1 >= 4'(AZ_FIRST)
                                  && count + 4'd1 < 4'(AZ_FIRST + AZ_PERIODS);
                        rst    <= count + 4'd1 < 4'(RESET_PERIODS);
                        strobe <= count + 4'd1 == 4'(TRIAL_PERIODS - 1);
                    end
                end

                DONE: ;

                default: state <= IDLE;
            endcase
        end
    end

    // ---- powers and releases
    // cal and yrel come straight from flops, so they change on the edge on
    // which ready_sync rises and the wait counts from that edge.

    assign yrel  = ready_sync;
    assign hprel = done;
    assign cal   = ready_sync & ~done;

endmodule
