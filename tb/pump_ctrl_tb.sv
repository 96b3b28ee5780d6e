// ----------------------------------------------------------------------------
// pump_ctrl_tb.sv   self-checking controller testbench on the pump model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pump_ctrl_tb;

    // TOLERANCE covers the 1 ns unit delay of the kit's flops, because the
    // same testbench runs the synthesised netlist.
    localparam real PERIOD_NS  = 25.0;
    localparam real HALF_NS    = PERIOD_NS / 2.0;
    localparam real TOLERANCE  = 1.2;
    localparam int  RUNS       = 32;
    localparam int  TRIM_CODE  = 16;
    localparam real BAND_PCT   = 3.0;
    localparam real VREF_TRIP_V = 0.6;
    localparam int  MAX_REPORT = 40;

    // ------------------------------------------------------------------------
    // Pump model around the controller
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic       dec = 1'b0;
    logic       ckg, ready, model_dec;
    logic [4:0] trim = TRIM_CODE[4:0];
    real        vref     = 1.2;
    real        load_ohm = 6.0e3;
    real        load_a   = 0.0;
    real        offset_v = 0.0;
    real        x1, x2, vneg, vddh_charge, vddl_charge, load_energy;

    // Reference detector as the model has it
    logic vref_ok;

    assign vref_ok = (vref > VREF_TRIP_V);

    pump_ctrl dut (
        .clk     (clk),
        .en      (en),
        .dec     (dec),
        .vref_ok (vref_ok),
        .ckg     (ckg),
        .ready   (ready)
    );

    pump_stages stages (
        .clk         (clk),
        .ckg         (ckg),
        .vref        (vref),
        .load_ohm    (load_ohm),
        .load_a      (load_a),
        .x1          (x1),
        .x2          (x2),
        .vneg        (vneg),
        .vddh_charge (vddh_charge),
        .vddl_charge (vddl_charge),
        .load_energy (load_energy)
    );

    // Only the divider shares of this instance are used. Its own decision
    // comes at a fixed time in the period, so DEC is driven below instead.
    regulator_model regulator (
        .clk  (clk),
        .trim (trim),
        .vref (vref),
        .vneg (vneg),
        .dec  (model_dec)
    );

    // ------------------------------------------------------------------------
    // Failures
    // ------------------------------------------------------------------------

    integer failures = 0;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= MAX_REPORT)
            $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // Clock and expected controller state
    // ------------------------------------------------------------------------

    // The expected state moves on just before each CLK edge, so the CKG
    // checks below see it updated when CKG follows the edge.
    realtime rise_time      = 0.0;
    realtime fall_time      = 0.0;
    integer  rises          = 0;
    integer  enabled_rises  = 0;
    integer  expected_runs  = 0;
    logic    expected_sync  = 1'b0;
    logic    expected_run   = 1'b0;
    logic    dec_at_rise    = 1'b0;
    logic    expected_ready = 1'b0;
    logic    expected_meta  = 1'b0;
    logic    expected_vref  = 1'b0;
    logic    expected_lost  = 1'b0;

    // READY is set at the first skip after RUNS run cycles while the
    // synchronised reference detector reports VREF. A loss of VREF while
    // enabled holds it low until EN falls.
    always begin
        #(HALF_NS);
        expected_sync = (enabled_rises >= 2);
        expected_run  = expected_sync & dec;
        dec_at_rise   = dec;
        if (expected_sync) begin
            if (dec && expected_runs < RUNS)
                expected_runs = expected_runs + 1;
            if (!expected_vref)
                expected_lost = 1'b1;
            if (!expected_vref || expected_lost)
                expected_ready = 1'b0;
            else if (!dec && expected_runs == RUNS)
                expected_ready = 1'b1;
        end
        if (en) begin
            expected_vref = expected_meta;
            expected_meta = vref_ok;
            enabled_rises = enabled_rises + 1;
        end
        rises     = rises + 1;
        rise_time = $realtime;
        clk       = 1'b1;

        #(HALF_NS);
        fall_time = $realtime;
        clk       = 1'b0;
    end

    always @(negedge en) begin
        enabled_rises  = 0;
        expected_runs  = 0;
        expected_sync  = 1'b0;
        expected_ready = 1'b0;
        expected_meta  = 1'b0;
        expected_vref  = 1'b0;
        expected_lost  = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Clock gate checks
    // ------------------------------------------------------------------------

    integer pulses = 0;
    integer pulses_since_enable = 0;

    always @(ckg) begin
        if (ckg !== 1'b0 && ckg !== 1'b1)
            fail($sformatf("CKG is %b", ckg));
    end

    always @(posedge ckg) begin
        pulses              = pulses + 1;
        pulses_since_enable = pulses_since_enable + 1;
        if (clk !== 1'b1 || $realtime - rise_time > TOLERANCE)
            fail($sformatf("CKG rose %0.3f ns after CLK rose (runt)", $realtime - rise_time));
    end

    always @(negedge ckg) begin
        if (clk !== 1'b0 || $realtime - fall_time > TOLERANCE)
            fail("CKG fell before CLK fell (truncated pulse)");
    end

    always @(posedge clk) begin
        #(TOLERANCE);
        if (ckg !== expected_run)
            fail($sformatf("CKG is %b, expected %b from DEC %b and EN synchronised %b",
                           ckg, expected_run, dec_at_rise, expected_sync));
        if (ready !== expected_ready)
            fail($sformatf("READY is %b, expected %b after %0d runs", ready, expected_ready,
                           expected_runs));
    end

    always @(negedge clk) begin
        #(TOLERANCE);
        if (ckg !== 1'b0)
            fail("CKG still high after CLK fell");
    end

    always @(negedge en) begin
        #(TOLERANCE);
        if (ready !== 1'b0)
            fail("READY still set after EN fell");
    end

    always @(posedge en)
        pulses_since_enable = 0;

    // ------------------------------------------------------------------------
    // READY with VREF absent
    // ------------------------------------------------------------------------

    logic vref_absent = 1'b0;

    always @(posedge ready) begin
        if (vref_absent)
            fail($sformatf("READY rose with VREF absent, offset %+0.1f mV, after %0d pulses",
                           1.0e3 * offset_v, pulses_since_enable));
        if (pulses_since_enable < RUNS)
            fail($sformatf("READY rose after %0d pulses", pulses_since_enable));
    end

    // ------------------------------------------------------------------------
    // Decisions at seeded random times
    // ------------------------------------------------------------------------

    // Each period's decision arrives at a random time from half a period
    // before CLK rises to half a period after. Arrivals within 10 ps of an
    // edge are moved off it, because the zero-delay models would race there.
    integer seed = 7411;
    integer changes_low = 0, changes_near_before = 0, changes_near_after = 0, changes_high = 0;
    real    tap;

    function automatic integer draw(input integer low, input integer high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    initial begin : decisions
        integer  period, offset_ps, kind;
        realtime arrival;
        logic    next;

        for (period = 0; ; period = period + 1) begin
            kind = draw(0, 99);
            if (kind < 40)
                offset_ps = draw(-12490, -1000);
            else if (kind < 70)
                offset_ps = draw(-1000, 1000);
            else
                offset_ps = draw(1000, 12490);
            if (offset_ps > -10 && offset_ps < 10)
                offset_ps = (offset_ps < 0) ? -10 : 10;

            arrival = HALF_NS + period * PERIOD_NS + offset_ps * 1.0e-3;
            #(arrival - $realtime);

            tap  = regulator.share[trim] * vref + (1.0 - regulator.share[trim]) * vneg;
            next = (tap > offset_v);
            if (next != dec) begin
                if (offset_ps < -1000)      changes_low         = changes_low + 1;
                else if (offset_ps < 0)     changes_near_before = changes_near_before + 1;
                else if (offset_ps <= 1000) changes_near_after  = changes_near_after + 1;
                else                        changes_high        = changes_high + 1;
            end
            dec = next;
        end
    end

    // ------------------------------------------------------------------------
    // Sequence helpers
    // ------------------------------------------------------------------------

    // Moves to a random point of the period that is at least 10 ps off
    // either CLK edge.
    task automatic wait_random_phase(input integer low_ps, input integer high_ps);
        integer  offset_ps;
        realtime start;
        @(posedge clk);
        start     = $realtime;
        offset_ps = draw(low_ps, high_ps);
        if (offset_ps < 10)                         offset_ps = 10;
        if (offset_ps > 12490 && offset_ps < 12510) offset_ps = 12510;
        if (offset_ps > 24990)                      offset_ps = 24990;
        #(start + offset_ps * 1.0e-3 - $realtime);
    endtask

    task automatic periods(input integer count);
        repeat (count) @(posedge clk);
    endtask

    // Start from a discharged reservoir; READY must follow within the limit.
    integer first_burst, ready_rise;

    task automatic start_up(input string name, input integer limit);
        integer period;
        logic   bursting;
        wait_random_phase(10, 24990);
        en = 1'b1;
        first_burst = 0;
        bursting    = 1'b1;
        ready_rise  = -1;
        for (period = 0; period < limit && ready_rise < 0; period = period + 1) begin
            @(posedge clk);
            #(TOLERANCE);
            if (expected_sync) begin
                if (ckg && bursting) first_burst = first_burst + 1;
                else                 bursting    = 1'b0;
            end
            if (ready === 1'b1) ready_rise = period;
        end
        if (ready_rise < 0)
            fail($sformatf("%s: READY not set within %0d periods of EN", name, limit));
        else
            $display("%s: first burst %0d runs, READY after %0d periods, VNEG %0.3f V",
                     name, first_burst, ready_rise + 1, vneg);
    endtask

    // Window of whole periods, VNEG sampled at each CLK rise
    real vneg_mean, vneg_low, vneg_high, target_v;

    task automatic regulation_window(input string name, input integer count);
        integer period;
        real    sum;
        sum       = 0.0;
        vneg_low  = 100.0;
        vneg_high = -100.0;
        for (period = 0; period < count; period = period + 1) begin
            @(posedge clk);
            sum = sum + vneg;
            if (vneg < vneg_low)  vneg_low  = vneg;
            if (vneg > vneg_high) vneg_high = vneg;
        end
        vneg_mean = sum / count;
        target_v  = -vref * regulator.share[trim] / (1.0 - regulator.share[trim]);
        $display("%s: VNEG mean %0.4f V (target %0.4f V), %0.4f to %0.4f V", name, vneg_mean,
                 target_v, vneg_low, vneg_high);
        if (vneg_mean < target_v * (1.0 + BAND_PCT / 100.0)
            || vneg_mean > target_v * (1.0 - BAND_PCT / 100.0))
            fail($sformatf("%s: VNEG mean %0.4f V outside %0.1f %% of %0.4f V", name, vneg_mean,
                           BAND_PCT, target_v));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    integer falls_in_pulse = 0, falls_in_low = 0, short_pulses = 0, readies = 0, retries = 0;
    real    retry_ns [0:2] = '{100.0, 1000.0, 10000.0};
    integer cycle, tries, width_ps, firings, burst, longest_burst;
    logic   pulsed;

    always @(posedge ready) readies = readies + 1;

    initial begin
        periods(4);

        // Start-up and regulation at 1 mA
        load_ohm = 6.0e3;
        start_up("start at 1 mA", 400);
        regulation_window("regulation at 1 mA", 400);

        // EN falling during a pulse, and in a low phase after a run decision
        for (cycle = 0; cycle < 8; cycle = cycle + 1) begin
            if (cycle % 2 == 0) begin
                @(posedge ckg);
                #(draw(10, 12480) * 1.0e-3);
                en             = 1'b0;
                falls_in_pulse = falls_in_pulse + 1;
            end else begin
                wait_random_phase(12510, 24990);
                for (tries = 1; tries < 100 && !(dec && expected_sync); tries = tries + 1)
                    wait_random_phase(12510, 24990);
                if (dec && expected_sync)
                    falls_in_low = falls_in_low + 1;
                en = 1'b0;
            end
            periods(draw(1, 6));
            wait_random_phase(10, 24990);
            en = 1'b1;
            periods(draw(20, 60));
        end
        wait_random_phase(10, 24990);
        en = 1'b0;
        periods(2000);

        // EN pulses shorter than a period
        for (cycle = 0; cycle < 16; cycle = cycle + 1) begin
            wait_random_phase(10, 24990);
            width_ps = draw(300, 24000);
            en = 1'b1;
            #(width_ps * 1.0e-3);
            en = 1'b0;
            short_pulses = short_pulses + 1;
            periods(draw(2, 6));
        end
        periods(4);

        // Start-up and regulation at 0.1 mA
        load_ohm = 60.0e3;
        start_up("start at 0.1 mA", 400);
        regulation_window("regulation at 0.1 mA", 1200);

        // EN low for a few periods, so that the reservoir is still charged
        // when EN rises again; READY must follow at both loads
        wait_random_phase(10, 24990);
        en = 1'b0;
        periods(draw(2, 8));
        start_up("re-enable at 0.1 mA", 4000);
        load_ohm = 6.0e3;
        periods(200);
        wait_random_phase(10, 24990);
        en = 1'b0;
        periods(draw(2, 8));
        start_up("re-enable at 1 mA", 4000);
        regulation_window("regulation at 1 mA after re-enable", 400);

        // VREF lost in regulation and brought back as a step and as a
        // ramp of 2 us; READY must stay low until EN is cycled
        for (cycle = 0; cycle < 2; cycle = cycle + 1) begin
            wait_random_phase(10, 24990);
            vref = 0.0;
            periods(40);
            if (ready !== 1'b0)
                fail("READY still set 40 periods after VREF was lost");
            if (cycle == 0) begin
                wait_random_phase(10, 24990);
                vref = 1.2;
            end else begin
                repeat (80) begin
                    periods(1);
                    vref = vref + 0.015;
                end
            end
            periods(400);
            if (ready !== 1'b0)
                fail("READY set again after VREF returned, with EN held high");
            wait_random_phase(10, 24990);
            en = 1'b0;
            periods(draw(2, 8));
            start_up(cycle == 0 ? "EN cycled after VREF returned" : "EN cycled after VREF ramped back", 4000);
        end

        wait_random_phase(10, 24990);
        en       = 1'b0;
        load_ohm = 6.0e3;
        periods(2000);

        // VREF absent, comparator offset above the tap
        vref        = 0.0;
        offset_v    = 1.0e-3;
        vref_absent = 1'b1;
        wait_random_phase(10, 24990);
        en = 1'b1;
        periods(2000);
        $display("VREF absent, offset +1.0 mV: %0d pulses in 2000 periods", pulses_since_enable);
        wait_random_phase(10, 24990);
        en = 1'b0;
        periods(200);

        // VREF absent, comparator offset below the tap
        offset_v      = -1.0e-3;
        firings       = 0;
        burst         = 0;
        longest_burst = 0;
        pulsed        = 1'b0;
        wait_random_phase(10, 24990);
        en = 1'b1;
        for (cycle = 0; cycle < 24000; cycle = cycle + 1) begin
            @(posedge clk);
            #(TOLERANCE);
            if (ckg && !pulsed) firings = firings + 1;
            burst  = ckg ? burst + 1 : 0;
            pulsed = ckg;
            if (burst > longest_burst) longest_burst = burst;
        end
        $display("VREF absent, offset -1.0 mV: %0d firings, %0d pulses in 24000 periods, bursts of up to %0d",
                 firings, pulses_since_enable, longest_burst);
        if (firings < RUNS || pulses_since_enable < 2 * RUNS)
            fail($sformatf("VREF absent, offset -1.0 mV: %0d firings and %0d pulses, too few to test READY",
                           firings, pulses_since_enable));
        // EN retried with VREF still absent, after a short and a long pause
        foreach (retry_ns[index]) begin
            wait_random_phase(10, 24990);
            en = 1'b0;
            #(retry_ns[index]);
            wait_random_phase(10, 24990);
            en = 1'b1;
            periods(4000);
            retries = retries + 1;
        end

        wait_random_phase(10, 24990);
        en = 1'b0;
        vref_absent = 1'b0;
        vref        = 1.2;
        periods(4);

        // Coverage of the sequence
        $display("decision changes: %0d in the low phase, %0d and %0d within 1 ns before and after CLK rises, %0d in the high phase",
                 changes_low, changes_near_before, changes_near_after, changes_high);
        if (changes_low < 20 || changes_near_before < 20 || changes_near_after < 20 || changes_high < 20)
            fail("too few decision changes in one of the arrival windows");
        if (falls_in_pulse < 4 || falls_in_low < 4 || short_pulses < 16 || readies < 6 || retries < 3)
            fail("a case of the sequence did not occur");

        $display("sequence: %0d CKG pulses in %0d periods, EN fell %0d times during a pulse and %0d times after a run decision, %0d EN pulses shorter than a period",
                 pulses, rises, falls_in_pulse, falls_in_low, short_pulses);
        $display("failures = %0d", failures);
        $finish;
    end

    // A sequence that waits for a pulse that never comes must end, and
    // without a figure.
    initial begin
        #(2.0e6);
        $display("sequence not finished at %0.0f ns", $realtime);
        $fatal(1);
    end

endmodule
