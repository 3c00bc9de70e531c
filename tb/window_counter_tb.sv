// self-checking bench of window_counter against a window-level reference
//
// each phase: reset held, released, a spike train and window edges, then reset
// asserted again in the middle of a window. the reference sees only the event
// times: a spike is the time its input rises, a window closes when win rises.
// what a clocked design can't decide is left open, never guessed:
// - a spike rising within 1.5 clock periods of a window edge may fall in either
//   window, but in exactly one of them;
// - a spike rising within 4 periods after reset release may be counted or not;
// - an input that rose while reset was asserted is not an edge.
// outputs may move only within 4 periods after a window edge, or at reset.
`timescale 1ns / 1ps

module window_counter_tb;

    logic clk = 1'b0, rst_n = 1'b0, win = 1'b0, spike = 1'b0;
    logic [3:0] n_on = 4'd4, n_off = 4'd1;
    logic [7:0] count;
    logic speech, onset, offset;

    window_counter dut (.*);

    localparam real US = 1000.0;
    localparam real MS = 1.0e6;

    int failures = 0;
    int checks = 0;
    int seed = 20261224;
    string phase_name;

    // clock; its period changes only while reset is held
    real period = 2000.0;
    real last_posedge = 0.0;
    always begin
        #(period / 2) clk = 1'b1;
        last_posedge = $realtime;
        #(period / 2) clk = 1'b0;
    end

    // stimulus of one phase, absolute times
    real spike_on[$], spike_off[$], win_on[$], win_off[$];
    real t_release, t_end, t_stop;

    // ---- helpers

    function automatic real uniform(real a, real b);
        uniform = a + (b - a) * real'($unsigned($random(seed)) % 1000000) / 1.0e6;
    endfunction

    function automatic bit chance(int percent);
        chance = ($unsigned($random(seed)) % 100) < percent;
    endfunction

    task automatic fail(string what);
        failures++;
        $display("FAIL %s at %0.3f us: %s", phase_name, $realtime / US, what);
    endtask

    function automatic real next_posedge(real t);
        real n;
        n = $ceil((t - last_posedge) / period);
        next_posedge = last_posedge + n * period;
    endfunction

    // kept in time order
    task automatic add_spike(real rise, real span);
        int i;
        i = spike_on.size();
        while (i > 0 && spike_on[i - 1] > rise) i--;
        spike_on.insert(i, rise);
        spike_off.insert(i, rise + span);
    endtask

    task automatic add_window(real rise, real high);
        win_on.push_back(rise);
        win_off.push_back(rise + high);
    endtask

    // a new phase: reset held, inputs low, clock and thresholds set;
    // hold keeps the inputs and the clock and follows the last phase at once
    task automatic begin_phase(string name, real clock_period, int on, int off, bit hold = 1'b0);
        phase_name = name;
        rst_n = 1'b0;
        spike_on.delete();
        spike_off.delete();
        win_on.delete();
        win_off.delete();
        if (!hold) begin
            spike = 1'b0;
            win = 1'b0;
            period = clock_period;
            n_on = on[3:0];
            n_off = off[3:0];
            @(posedge clk);
            @(posedge clk);
        end
    endtask

    // ---- drivers

    // an event before the phase acts at its start; one after its end is left out
    task automatic reach(real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    task automatic drive_spike();
        for (int i = 0; i < spike_on.size() && spike_on[i] < t_stop; i++) begin
            reach(spike_on[i]);
            spike = 1'b1;
            if (spike_off[i] >= t_stop) break;
            reach(spike_off[i]);
            spike = 1'b0;
        end
    endtask

    task automatic drive_win();
        for (int i = 0; i < win_on.size() && win_on[i] < t_stop; i++) begin
            reach(win_on[i]);
            win = 1'b1;
            if (win_off[i] >= t_stop) break;
            reach(win_off[i]);
            win = 1'b0;
        end
    endtask

    task automatic drive_reset();
        reach(t_release);
        rst_n = 1'b1;
        reach(t_end);
        rst_n = 1'b0;
    endtask

    // ---- outputs move only just after a window edge, or at reset

    real last_edge = -1.0e12;
    bit watching = 1'b0;

    always @(posedge win)
        if (rst_n === 1'b1) last_edge = $realtime;

    always @(count, speech, onset, offset)
        if (watching && rst_n !== 1'b0 && $realtime - last_edge > 4 * period)
            fail($sformatf("outputs moved %0.3f us after the last window edge (count %0d speech %b onset %b offset %b)",
                           ($realtime - last_edge) / US, count, speech, onset, offset));

    // ---- reference

    // stimulus rules that the reference relies on
    task automatic check_stimulus();
        for (int i = 0; i < spike_on.size(); i++) begin
            if (spike_off[i] - spike_on[i] < 10 * US - 0.001)
                fail($sformatf("bench: spike %0d narrower than 10 us", i));
            if (i > 0 && spike_on[i] - spike_off[i - 1] < 10 * US - 0.001)
                fail($sformatf("bench: spike %0d less than 10 us after the last", i));
        end
        for (int i = 0; i < win_on.size(); i++) begin
            if (win_off[i] - win_on[i] < 10 * period || i > 0 && win_on[i] - win_off[i - 1] < 10 * period)
                fail($sformatf("bench: window pulse %0d shorter than 10 clocks", i));
            if (win_on[i] > t_release - 1.0 && win_on[i] < t_release + 6 * period
                    || win_on[i] > t_end - 6 * period && win_on[i] < t_end + 1.0)
                fail($sformatf("bench: window edge %0d too near reset", i));
        end
        if (t_end - t_release < 20 * period || t_stop < t_end + 2.0)
            fail("bench: phase too short");
    endtask

    // expected outputs at each window edge, checked just before the next edge
    // (queues are module variables: Icarus 13 crashes on a queue local to an automatic task)
    real edges[$];
    int sure[$], open[$];          // spikes inside window j, and within the zone of its closing edge

    task automatic run_reference();
        real late;                 // straddling zone either side of an edge
        int first_open;            // spikes just after release
        int carry_min, carry_max;  // spikes of the last edge's zone left to this window
        bit ref_speech;
        int k, low, high, c, x_min, x_max;
        bit on_now, off_now, want_speech;
        real r, at;

        late = 1.5 * period;
        first_open = 0;
        ref_speech = 1'b0;
        edges.delete();
        sure.delete();
        open.delete();

        foreach (win_on[i])
            if (win_on[i] > t_release && win_on[i] < t_end) edges.push_back(win_on[i]);
        for (int j = 0; j <= edges.size(); j++) begin
            sure.push_back(0);
            open.push_back(0);
        end
        // window j (1-based) ends at edges[j-1]; open[j] is the zone of edges[j-1]
        foreach (spike_on[i]) begin
            r = spike_on[i];
            if (r < t_release - 1.0 || r >= t_end) continue;
            if (r <= t_release + 4 * period) begin
                first_open++;
                continue;
            end
            k = 0;
            while (k < edges.size() && r > edges[k] + late) k++;
            if (k < edges.size() && r >= edges[k] - late) open[k + 1]++;
            else if (k < edges.size()) sure[k + 1]++;
        end

        carry_min = 0;
        carry_max = first_open;
        for (int j = 0; j <= edges.size(); j++) begin
            // wait for the next edge (or the end) and check the state after edge j
            at = (j < edges.size()) ? edges[j] : t_end - 1.0;
            reach(at);
            checks++;
            if (j == 0) begin
                if (count !== 8'd0 || speech !== 1'b0 || onset !== 1'b0 || offset !== 1'b0)
                    fail($sformatf("after release: count %0d speech %b onset %b offset %b, expected all 0",
                                   count, speech, onset, offset));
            end else begin
                low = sure[j] + carry_min;
                high = sure[j] + carry_max + open[j];
                c = count;
                if (low > 255) low = 255;
                if (high > 255) high = 255;
                if ($isunknown(count) || c < low || c > high) begin
                    fail($sformatf("window %0d: count %0d, expected %0d to %0d (inside %0d, at its edges %0d + %0d to %0d)",
                                   j, count, low, high, sure[j], open[j], carry_min, carry_max));
                    c = low;
                    carry_min = 0;
                    carry_max = open[j];
                end else begin
                    // spikes of the closing edge's zone counted here; the rest belong to the next window
                    x_max = (c < 255) ? c - sure[j] - carry_min : open[j];
                    x_min = c - sure[j] - carry_max;
                    if (x_max > open[j]) x_max = open[j];
                    if (x_min < 0) x_min = 0;
                    carry_min = open[j] - x_max;
                    carry_max = open[j] - x_min;
                end
                on_now = !ref_speech && c >= n_on;
                off_now = ref_speech && c <= n_off;
                want_speech = on_now ? 1'b1 : off_now ? 1'b0 : ref_speech;
                if (speech !== want_speech || onset !== on_now || offset !== off_now)
                    fail($sformatf("window %0d (count %0d, n_on %0d, n_off %0d, speech before %b): speech %b onset %b offset %b, expected %b %b %b",
                                   j, c, n_on, n_off, ref_speech, speech, onset, offset, want_speech, on_now, off_now));
                ref_speech = want_speech;
            end
        end
        // reset asserted: outputs clear at once, with no clock
        reach(t_end + 1.0);
        checks++;
        if (count !== 8'd0 || speech !== 1'b0 || onset !== 1'b0 || offset !== 1'b0)
            fail($sformatf("reset asserted: count %0d speech %b onset %b offset %b, expected all 0",
                           count, speech, onset, offset));
        reach(t_stop - 1.0);
        if (count !== 8'd0 || speech !== 1'b0 || onset !== 1'b0 || offset !== 1'b0)
            fail("outputs left 0 while reset is held");
    endtask

    task automatic run_phase();
        check_stimulus();
        watching = 1'b1;
        fork
            drive_spike();
            drive_win();
            drive_reset();
            run_reference();
        join
        reach(t_stop);
        watching = 1'b0;
    endtask

    // ---- stimulus generators

    // n evenly spread spikes of width w inside (a, b)
    task automatic spread(real a, real b, int n, real w);
        real step;
        step = (b - a) / (n + 1);
        for (int i = 1; i <= n; i++) add_spike(a + i * step - w / 2, w);
    endtask

    // windows with the counts in counts[$], 10 us spikes, none near an edge
    // (a queue is no task argument: Icarus 13 crashes on one)
    int counts[$];

    task automatic counted_windows(string name, real clock_period, int on, int off);
        real t, len;
        begin_phase(name, clock_period, on, off);
        t_release = $realtime + uniform(20 * US, 60 * US);
        t = t_release + 500 * US;
        add_window(t, 200 * US);
        foreach (counts[i]) begin
            len = (counts[i] * 25 + 400) * US;
            if (len < 1 * MS) len = 1 * MS;
            spread(t + 100 * US, t + len - 100 * US, counts[i], 10 * US);
            t = t + len;
            add_window(t, 300 * US);
        end
        t_end = t + 500 * US;
        t_stop = t_end + 50 * US;
        run_phase();
    endtask

    // counts one below, at, and one above each threshold, in both speech states
    task automatic thresholds(real clock_period, int on, int off);
        int below;
        below = (on > 0) ? on - 1 : 0;
        counts = '{below, on, on, off + 1, off, off, below, on + 1, off + 1, off, 0, on};
        counted_windows($sformatf("thresholds on=%0d off=%0d clk=%0.0fns", on, off, clock_period),
                        clock_period, on, off);
    endtask

    // spikes rising near window edges, edges on a clock edge or between
    real offsets[$], lead[$], span[$];

    task automatic window_edges(real clock_period, bit on_clock);
        real t, e, len, p;
        begin_phase($sformatf("window edges clk=%0.0fns %s", clock_period, on_clock ? "on clock" : "off clock"),
                    clock_period, 2, 0);
        len = 2 * MS;
        p = clock_period;
        offsets = '{-5 * p, -2 * p, -1.5 * p, -p, -p / 2, -0.001, 0.0, 0.001, p / 2, p, 1.5 * p, 2 * p, 5 * p};
        t_release = $realtime + 30 * US;
        t = t_release + 400 * US;
        if (on_clock) t = next_posedge(t);
        else t = next_posedge(t) + p / 2;
        // one window of quiet first
        add_window(t, 300 * US);
        foreach (offsets[i]) begin
            spread(t + 700 * US, t + 1300 * US, 1 + i % 3, 10 * US);
            e = t + len;
            add_spike(e + offsets[i], 10 * US);
            t = e;
            add_window(t, 300 * US);
        end
        // wide spikes across an edge: rising before it, at it
        lead = '{300 * US, 10 * US, 5 * US, 0.0, p};
        span = '{600 * US, 20 * US, 10 * US, 1 * MS, 30 * US};
        foreach (lead[i]) begin
            spread(t + 1200 * US, t + 1500 * US, 2, 10 * US);
            e = t + len;
            add_spike(e - lead[i], span[i]);
            t = e;
            add_window(t, 300 * US);
        end
        // a spike that falls just as the window closes
        add_spike(t + len - 10 * US, 10 * US);
        t = t + len;
        add_window(t, 300 * US);
        t_end = t + 1 * MS;
        t_stop = t_end + 50 * US;
        run_phase();
    endtask

    // random spike trains: bursts and quiet, some long spikes, random windows
    task automatic random_train(real clock_period, int on, int off, int windows,
                                real len_min, real len_max);
        real t, s, w, len;
        bit burst = 1'b0;
        begin_phase($sformatf("random on=%0d off=%0d clk=%0.0fns", on, off, clock_period),
                    clock_period, on, off);
        t_release = $realtime + uniform(20 * US, 100 * US);
        t = t_release + uniform(100 * US, 1 * MS);
        for (int i = 0; i < windows; i++) begin
            len = uniform(len_min, len_max);
            add_window(t, len * uniform(0.2, 0.8));
            t = t + len;
        end
        t_end = t + uniform(0.2, 0.8) * len_min;
        t_stop = t_end + 100 * US;
        // spikes start while reset is still held
        s = $realtime + uniform(0.0, 40 * US);
        while (1) begin
            w = chance(92) ? uniform(10 * US, 25 * US) : uniform(25 * US, 1.5 * MS);
            if (s + w > t_stop - 20 * US) break;
            add_spike(s, w);
            if (chance(burst ? 5 : 20)) burst = !burst;
            s = s + w + (burst ? uniform(10 * US, 40 * US) : uniform(100 * US, 2 * MS));
        end
        run_phase();
    endtask

    // reset in the middle of things: across a spike, a spike and win held high
    // through release, a reset shorter than a clock period
    // (with n_on = 0, a window edge made of win held high through release would raise speech)
    task automatic reset_cases(real clock_period, int on);
        real t;
        begin_phase($sformatf("reset cases on=%0d clk=%0.0fns", on, clock_period), clock_period, on, 0);
        // a spike rises under reset and is still high at release; win too
        add_spike($realtime + 5 * US, 200 * US);
        add_window($realtime + 10 * US, 300 * US);
        t_release = $realtime + 40 * US;
        t = $realtime + 1 * MS;
        spread(t - 600 * US, t - 200 * US, 3, 10 * US);
        add_window(t, 400 * US);
        spread(t + 100 * US, t + 900 * US, 5, 10 * US);
        // reset asserted while a spike is high, mid-window
        add_spike(t + 950 * US, 200 * US);
        t_end = t + 1 * MS;
        t_stop = t_end + clock_period / 4;
        run_phase();

        // a reset pulse shorter than one clock period, mid-window and mid-spike
        begin_phase($sformatf("short reset on=%0d clk=%0.0fns", on, clock_period), clock_period, on, 0, 1'b1);
        add_spike(t + 950 * US, 200 * US);
        t_release = $realtime + clock_period / 4;
        t = $realtime + 1 * MS;
        spread(t - 600 * US, t - 200 * US, 2, 10 * US);
        add_window(t, 300 * US);
        spread(t + 200 * US, t + 600 * US, 2, 10 * US);
        t_end = t + 800 * US;
        t_stop = t_end + clock_period / 4;
        run_phase();
    endtask

    int on_list[7] = '{4, 1, 2, 8, 15, 15, 3};
    int off_list[7] = '{1, 0, 1, 3, 14, 0, 5};
    real clocks[2] = '{2000.0, 500.0};

    initial begin
        foreach (clocks[c]) begin
            foreach (on_list[s]) thresholds(clocks[c], on_list[s], off_list[s]);
            counts = '{254, 255, 256, 300, 3, 400, 0, 255, 2};
            counted_windows($sformatf("saturation clk=%0.0fns", clocks[c]), clocks[c], 4, 1);
            window_edges(clocks[c], 1'b1);
            window_edges(clocks[c], 1'b0);
            reset_cases(clocks[c], 1);
            reset_cases(clocks[c], 0);
            foreach (on_list[s]) random_train(clocks[c], on_list[s], off_list[s], 60, 0.5 * MS, 3 * MS);
            random_train(clocks[c], 0, 0, 40, 0.5 * MS, 3 * MS);
            random_train(clocks[c], 4, 1, 30, 10 * MS, 10 * MS);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
