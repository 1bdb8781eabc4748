// Self-checking testbench of nenet_seq against nenet_seq_ref

`timescale 1ns / 1ps

module nenet_seq_tb #(
    parameter int N_FAST  = 3,
    parameter int N_READY = 3,
    parameter int CYCLES  = 20000
);

    localparam int PERIOD_PS  = 31250;
    localparam int COMPARE_PS = 100;
    localparam int SHOWN      = 10;
    localparam int WAKE       = N_FAST + N_READY;
    localparam int IDLE_GAP   = 100;

    // The synchroniser's first flop may resolve either way when enable or the
    // release of rst_n moves within 1 ns of a rising clock edge, so neither
    // ever moves that close to one.
    localparam int KEEP_OUT_PS = 1000;

    logic clk    = 1'b0;
    logic rst_n  = 1'b1;
    logic enable = 1'b0;
    logic bias_on, fast_charge, ready;
    logic ref_bias_on, ref_fast_charge, ref_ready;

    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is
    // known, so the checks read this vector instead.
    logic [2:0] seen;
    assign seen = {bias_on, fast_charge, ready};

    int unsigned seed;
    int unsigned first_seed;
    int          failures = 0;
    bit          armed    = 1'b0;
    realtime     last_rise = -1.0;

    nenet_seq #(
        .N_FAST (N_FAST),
        .N_READY(N_READY)
    ) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .bias_on    (bias_on),
        .fast_charge(fast_charge),
        .ready      (ready)
    );

    nenet_seq_ref #(
        .N_FAST (N_FAST),
        .N_READY(N_READY)
    ) model (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .bias_on    (ref_bias_on),
        .fast_charge(ref_fast_charge),
        .ready      (ref_ready)
    );

    always #(PERIOD_PS / 2000.0) clk = !clk;

    always @(posedge clk) last_rise = $realtime;

    // Failure log
    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN)
            $display("failure at %0.3f ns: %s", $realtime, text);
    endtask

    task automatic fail_outputs(input string what, input string expected);
        fail($sformatf("%s, expected %s, seen %b (bias_on fast_charge ready)", what, expected, seen));
    endtask

    // Unknown, floating and stray outputs
    always @(clk)
        if (armed && $isunknown(seen))
            fail_outputs("unknown output at a clock edge", "no x or z");

    // The outputs pass through zero-width steps while the flops of an edge or a
    // reset update one by one, so a change is judged 1 ps later, once per time step.
    bit settle_pending = 1'b0;

    always @(seen)
        if (armed) begin
            if (rst_n && $realtime != last_rise)
                fail_outputs("output moved between rising clock edges", "no change");
            if (!settle_pending) begin
                settle_pending = 1'b1;
                fork
                    begin
                        #0.001;
                        settle_pending = 1'b0;
                        if ($isunknown(seen))
                            fail_outputs("unknown output after a change", "no x or z");
                        else if (!rst_n && seen != 3'b000)
                            fail_outputs("output high during reset", "000");
                    end
                join_none
            end
        end

    // Reset takes the outputs low in the same time step, checked one resolution step later
    always @(negedge rst_n) begin
        #0.001;
        if (seen !== 3'b000)
            fail_outputs("outputs not cleared by rst_n", "000");
    end

    // Stimulus
    function automatic int draw(input int low, input int high);
        int unsigned span;
        span = high - low + 1;
        return low + int'($urandom(seed) % span);
    endfunction

    function automatic int high_cycles();
        int pick;
        pick = draw(0, 99);
        if (pick < 30)
            return draw(1, N_FAST);
        if (pick < 55)
            return draw(N_FAST + 1, WAKE);
        return draw(WAKE + 1, WAKE + 200);
    endfunction

    function automatic int low_cycles();
        int pick;
        pick = draw(0, 99);
        if (pick < 25)
            return 1;
        if (pick < 60)
            return draw(2, 6);
        if (pick < 85)
            return draw(7, 60);
        return draw(IDLE_GAP, 600);
    endfunction

    function automatic int reset_cycles();
        int pick;
        pick = draw(0, 99);
        if (pick < 30)
            return 0;
        if (pick < 70)
            return draw(1, 3);
        return draw(4, 40);
    endfunction

    // Coverage of the stimulus, read off the reference
    int   wakes = 0, drops_charging = 0, drops_waiting = 0, drops_ready = 0;
    int   short_drops = 0, idle_gaps = 0, glitches = 0;
    int   resets_clock_high = 0, resets_clock_low = 0, resets_awake = 0;
    logic [2:0] previous = 3'b000;
    int   low_edges = 0;
    bit   dropped   = 1'b0;
    bit   reset_hit = 1'b0;

    task automatic compare();
        logic [2:0] expected;
        expected = {ref_bias_on, ref_fast_charge, ref_ready};
        if (seen !== expected)
            fail_outputs(rst_n ? "outputs differ from the reference"
                               : "outputs differ from the reference during reset",
                         $sformatf("%b", expected));

        if (expected[0] && !previous[0])
            wakes++;
        if (previous[2] && !expected[2] && !reset_hit) begin
            if (previous[1])
                drops_charging++;
            else if (previous[0])
                drops_ready++;
            else
                drops_waiting++;
            dropped = 1'b1;
        end
        if (reset_hit)
            dropped = 1'b0;
        if (expected[2]) begin
            if (dropped && low_edges == 1)
                short_drops++;
            dropped   = 1'b0;
            low_edges = 0;
        end else begin
            low_edges++;
            if (low_edges == IDLE_GAP)
                idle_gaps++;
        end
        previous  = expected;
        reset_hit = 1'b0;
    endtask

    // One cycle's asynchronous events, as offsets from its rising edge
    int event_time[4];
    int event_kind[4];
    int event_count;

    localparam int ENABLE_LOW  = 0;
    localparam int ENABLE_HIGH = 1;
    localparam int RESET_ON    = 2;
    localparam int RESET_OFF   = 3;

    task automatic add_event(input int at, input int kind);
        int slot;
        slot = event_count;
        while (slot > 0 && event_time[slot - 1] > at) begin
            event_time[slot] = event_time[slot - 1];
            event_kind[slot] = event_kind[slot - 1];
            slot--;
        end
        event_time[slot] = at;
        event_kind[slot] = kind;
        event_count++;
    endtask

    task automatic run_events();
        int now;
        now = COMPARE_PS;
        for (int index = 0; index < event_count; index++) begin
            #((event_time[index] - now) / 1000.0);
            now = event_time[index];
            case (event_kind[index])
                ENABLE_LOW:  enable = 1'b0;
                ENABLE_HIGH: enable = 1'b1;
                RESET_ON: begin
                    if (clk)
                        resets_clock_high++;
                    else
                        resets_clock_low++;
                    if (ref_bias_on)
                        resets_awake++;
                    armed     = 1'b1;
                    reset_hit = 1'b1;
                    rst_n     = 1'b0;
                end
                RESET_OFF:   rst_n = 1'b1;
            endcase
        end
    endtask

    int enable_left = 20;
    int reset_left  = 0;
    int reset_at;
    int pulse_start, pulse_end;

    // The unknown checks are void if the simulator gets $isunknown wrong
    logic [2:0] probe_known = 3'b010;
    logic [2:0] probe_floating = 3'b0z0;

    initial begin
        if ($isunknown(probe_known) !== 1'b0 || $isunknown(probe_floating) !== 1'b1)
            fail("$isunknown misjudges a known or a floating vector");

        if (!$value$plusargs("seed=%d", first_seed))
            first_seed = 1;
        seed = first_seed;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);
            #(COMPARE_PS / 1000.0);
            if (armed)
                compare();
            event_count = 0;

            // Enable level changes, or a pulse that no edge samples
            enable_left--;
            if (enable_left == 0) begin
                add_event(draw(KEEP_OUT_PS, PERIOD_PS - KEEP_OUT_PS),
                          enable ? ENABLE_LOW : ENABLE_HIGH);
                enable_left = enable ? low_cycles() : high_cycles();
            end else begin
                if (draw(0, 63) == 0) begin
                    pulse_start = draw(KEEP_OUT_PS, PERIOD_PS - 3 * KEEP_OUT_PS);
                    pulse_end   = draw(pulse_start + KEEP_OUT_PS, PERIOD_PS - KEEP_OUT_PS);
                    add_event(pulse_start, enable ? ENABLE_LOW : ENABLE_HIGH);
                    add_event(pulse_end, enable ? ENABLE_HIGH : ENABLE_LOW);
                    glitches++;
                end
            end

            // Reset is asserted anywhere after the compare, released away from edges
            reset_at = -1;
            if (rst_n && (cycle == 2 || (armed && draw(0, 255) == 0))) begin
                reset_at = draw(COMPARE_PS + 1, PERIOD_PS - 1);
                add_event(reset_at, RESET_ON);
                reset_left = reset_cycles();
                if (reset_left == 0 && reset_at > PERIOD_PS - 2 * KEEP_OUT_PS)
                    reset_left = 1;
            end else if (!rst_n && reset_left > 0) begin
                reset_left--;
            end
            if (reset_left == 0 && (!rst_n || reset_at >= 0)) begin
                if (reset_at >= 0)
                    add_event(draw(reset_at + KEEP_OUT_PS, PERIOD_PS - KEEP_OUT_PS), RESET_OFF);
                else
                    add_event(draw(KEEP_OUT_PS, PERIOD_PS - KEEP_OUT_PS), RESET_OFF);
            end

            run_events();
        end

        // Every kind of stimulus must have occurred
        if (wakes == 0)             fail("coverage hole: no wake to ready");
        if (drops_charging == 0)    fail("coverage hole: no drop during fast-charge");
        if (drops_waiting == 0)     fail("coverage hole: no drop before ready");
        if (drops_ready == 0)       fail("coverage hole: no drop after ready");
        if (short_drops == 0)       fail("coverage hole: no one-cycle drop");
        if (idle_gaps == 0)         fail("coverage hole: no idle gap");
        if (glitches == 0)          fail("coverage hole: no unsampled enable pulse");
        if (resets_clock_high == 0) fail("coverage hole: no reset while clk is high");
        if (resets_clock_low == 0)  fail("coverage hole: no reset while clk is low");
        if (resets_awake == 0)      fail("coverage hole: no reset while awake");

        $display("nenet_seq_tb N_FAST %0d N_READY %0d seed %0d cycles %0d",
                 N_FAST, N_READY, first_seed, CYCLES);
        $display("stimulus: %0d wakes to ready, drops %0d in fast-charge, %0d before ready, %0d after ready, %0d one-cycle, %0d idle gaps, %0d unsampled pulses",
                 wakes, drops_charging, drops_waiting, drops_ready, short_drops, idle_gaps, glitches);
        $display("resets: %0d with clk high, %0d with clk low, %0d while awake",
                 resets_clock_high, resets_clock_low, resets_awake);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
