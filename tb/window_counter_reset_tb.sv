// reset test of window_counter: unknown inputs and state before reset, then
// every output bit that is X or Z once reset asserts, while it is held with
// clocks running, and after release with known inputs
`timescale 1ns / 1ps

module window_counter_reset_tb;

    logic clk = 1'b0, rst_n, win, spike;
    logic [3:0] n_on, n_off;
    logic [7:0] count;
    logic speech, onset, offset;
    bit running = 1'b0;

    window_counter dut (.*);

    localparam real US = 1000.0;

    real period = 2000.0;
    int unknowns = 0;
    int samples = 0;

    always begin
        #(period / 2) if (running) clk = ~clk;
    end

    // each output bit that is X or Z is one unknown
    task automatic sample(string where);
        logic [10:0] bits;
        string name;
        bits = {count, speech, onset, offset};
        samples++;
        for (int i = 0; i < 11; i++)
            if ($isunknown(bits[i])) begin
                unknowns++;
                case (i)
                    0: name = "offset";
                    1: name = "onset";
                    2: name = "speech";
                    default: name = $sformatf("count[%0d]", i - 3);
                endcase
                $display("UNKNOWN %s at %0.3f us: %s = %b", where, $realtime / US, name, bits[i]);
            end
    endtask

    // sample at every clock edge for a while
    task automatic watch(string where, real span);
        real stop;
        stop = $realtime + span;
        while ($realtime < stop) begin
            #(period / 4);
            sample(where);
        end
    endtask

    task automatic spikes(int n);
        for (int i = 0; i < n; i++) begin
            #(15 * US) spike = 1'b1;
            #(10 * US) spike = 1'b0;
        end
    endtask

    task automatic windows(int n, int per_window);
        for (int i = 0; i < n; i++) begin
            fork
                spikes(per_window);
                watch("after release", per_window * 25 * US + 50 * US);
            join
            win = 1'b1;
            watch("after release, win high", 100 * US);
            win = 1'b0;
        end
    endtask

    task automatic scenario(string name, real clock_period, logic rst_before, bit clock_in_x);
        $display("scenario: %s", name);
        period = clock_period;
        // before reset: unknown inputs, reset unknown or released, clock running or stopped
        rst_n = rst_before;
        win = 1'bx;
        spike = 1'bx;
        n_on = 4'bxxxx;
        n_off = 4'bxxxx;
        running = clock_in_x;
        #(20 * period);
        // assert reset with the inputs still unknown and no clock edge
        rst_n = 1'b0;
        #1;
        sample("reset asserted");
        // held, clock running, inputs still unknown
        running = 1'b1;
        watch("reset held, inputs unknown", 20 * period);
        // inputs known, still in reset, then release
        win = 1'b0;
        spike = 1'b0;
        n_on = 4'd2;
        n_off = 4'd1;
        watch("reset held", 10 * period);
        rst_n = 1'b1;
        #1;
        sample("released");
        watch("after release", 10 * period);
        // windows of 3, 0, 5, 1, 300 spikes: speech rises, falls, rises, count saturates
        windows(1, 3);
        windows(1, 0);
        windows(1, 5);
        windows(1, 1);
        windows(1, 300);
        // reset again mid-window, inputs unknown
        fork
            spikes(4);
        join_none
        #(30 * US);
        win = 1'bx;
        spike = 1'bx;
        rst_n = 1'b0;
        #1;
        sample("reset again, mid-window");
        watch("reset again, inputs unknown", 20 * period);
        disable fork;
        win = 1'b0;
        spike = 1'b0;
        rst_n = 1'b1;
        watch("after second release", 20 * period);
        running = 1'b0;
        #(period);
    endtask

    initial begin
        scenario("reset unknown, clock stopped, 0.5 MHz", 2000.0, 1'bx, 1'b0);
        scenario("reset unknown, clock running, 2 MHz", 500.0, 1'bx, 1'b1);
        scenario("released with unknown inputs, clock running, 0.5 MHz", 2000.0, 1'b1, 1'b1);
        scenario("released with unknown inputs, clock running, 2 MHz", 500.0, 1'b1, 1'b1);
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
