// ------------------------------------------------------------
// seq_reset_tb.sv : Icarus test of outputs known after reset
// ------------------------------------------------------------
// Four-state: every flop starts X. From PD's first rise on, an output that
// is X or Z at any sample, or not 0 while PD is high, counts as unknown.
// Samples every 0.5 ns and 1 ps after every change of an input or output.
// Prints "reset_unknown = N" and "samples = N".

`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD = 31.25;   // 32 MHz

    logic clk;
    logic pd;
    logic en_bias, en_vco, en_mix, ready, ready_bb;
    logic clock_on;
    logic armed;        // set at PD's first rise
    int   unknown;
    int   samples;
    int   seed;

    seq dut (
        .clk      (clk),
        .pd       (pd),
        .en_bias  (en_bias),
        .en_vco   (en_vco),
        .en_mix   (en_mix),
        .ready    (ready),
        .ready_bb (ready_bb)
    );

    // one sample
    task automatic sample(input string where);
        logic [4:0] outs;
        outs = {en_bias, en_vco, en_mix, ready, ready_bb};
        if (armed) begin
            samples++;
            if ($isunknown(outs) || (pd === 1'b1 && outs !== 5'b00000)) begin
                unknown++;
                if (unknown <= 20)
                    $display("UNKNOWN at %0.3f ns (%s): pd=%b outputs=%b", $realtime, where, pd, outs);
            end
        end
    endtask

    // clock, stoppable
    initial clk = 1'b0;
    always begin
        #(PERIOD / 2);
        if (clock_on) clk = ~clk;
        else if (clk) clk = 1'b0;
    end

    // samples, 1 ps after the stimulus grid so that none races an input
    initial begin
        #0.001;
        forever begin
            sample("periodic");
            #0.5;
        end
    end
    always @(pd or clk) fork #0.001 sample("input change"); join_none
    always @(en_bias or en_vco or en_mix or ready or ready_bb) fork #0.001 sample("output change"); join_none

    // stimulus
    initial begin
        seed = 7;
        unknown = 0;
        samples = 0;
        armed = 1'b0;
        clock_on = 1'b0;

        // power-up: PD unknown, then high with no clock
        #3;
        pd = 1'b1;
        armed = 1'b1;
        #500;

        // clock runs while asleep
        clock_on = 1'b1;
        #(10 * PERIOD);

        // wake, READY and READY_BB, sleep again
        pd = 1'b0;
        #(60 * PERIOD);
        pd = 1'b1;
        #(3 * PERIOD);

        // clock stopped: wake, sleep, wake
        clock_on = 1'b0;
        #(2 * PERIOD);
        pd = 1'b0;
        #300;
        pd = 1'b1;
        #300;
        pd = 1'b0;
        #100;
        clock_on = 1'b1;
        #(60 * PERIOD);

        // pulses shorter than a clock
        repeat (20) begin
            pd = 1'b1;
            #($urandom(seed) % 30 + 0.25);
            pd = 1'b0;
            #($urandom(seed) % 400 + 1);
        end

        // random PD and clock
        repeat (400) begin
            case ($urandom(seed) % 4)
                0: pd = ~pd;
                1: clock_on = ~clock_on;
                2: begin
                    pd = 1'b1;
                    #($urandom(seed) % 31 + 0.1);
                    pd = 1'b0;
                end
                default: ;
            endcase
            #($urandom(seed) % 600 + 0.3);
        end

        $display("samples = %0d", samples);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
