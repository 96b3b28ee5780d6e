// ----------------------------------------------------------------------------
// model_tb.sv   runs of the pump model for the model and trim benches
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    // ------------------------------------------------------------------------
    // Block-bench parameters
    // ------------------------------------------------------------------------

    parameter real   STEP1_V         = 3.0;
    parameter real   STEP2_V         = 3.0;
    parameter real   STEP3_V         = 3.0;
    parameter real   OUTPUT1_OHM     = 500.0;
    parameter real   OUTPUT2_OHM     = 500.0;
    parameter real   OUTPUT3_OHM     = 500.0;
    parameter real   HOLD_F          = 28.1e-12;
    parameter real   RESERVOIR_F     = 400.0e-12;
    parameter real   BLEEDER_OHM     = 2.0e6;
    parameter real   DIVIDER_OHM     = 730.0e3;
    parameter real   VDDH_CYCLE_C    = 0.0;
    parameter real   VDDH_PER_PUMPED = 1.0;
    parameter real   VDDL_CYCLE_C    = 0.0;
    parameter real   VDDL_PERIOD_C   = 0.0;
    parameter        SHARE_FILE      = "none";
    parameter real   OFFSET_V        = 0.0;
    parameter real   SAMPLE_DELAY_NS = 8.0;
    parameter real   VDDH_V          = 3.3;
    parameter real   VDDL_V          = 1.8;

    localparam real PERIOD_NS = 25.0;
    localparam real TARGET_V  = -6.0;

    // ------------------------------------------------------------------------
    // Pump model
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic [4:0] trim;
    logic       ready;
    real        vref, load_ohm, load_a, vneg;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    drawdownpump_model #(
        .STEP1_V         (STEP1_V),
        .STEP2_V         (STEP2_V),
        .STEP3_V         (STEP3_V),
        .OUTPUT1_OHM     (OUTPUT1_OHM),
        .OUTPUT2_OHM     (OUTPUT2_OHM),
        .OUTPUT3_OHM     (OUTPUT3_OHM),
        .HOLD_F          (HOLD_F),
        .RESERVOIR_F     (RESERVOIR_F),
        .BLEEDER_OHM     (BLEEDER_OHM),
        .DIVIDER_OHM     (DIVIDER_OHM),
        .VDDH_CYCLE_C    (VDDH_CYCLE_C),
        .VDDH_PER_PUMPED (VDDH_PER_PUMPED),
        .VDDL_CYCLE_C    (VDDL_CYCLE_C),
        .VDDL_PERIOD_C   (VDDL_PERIOD_C),
        .SHARE_FILE      (SHARE_FILE),
        .OFFSET_V        (OFFSET_V),
        .SAMPLE_DELAY_NS (SAMPLE_DELAY_NS)
    ) dut (
        .clk      (clk),
        .en       (en),
        .trim     (trim),
        .vref     (vref),
        .load_ohm (load_ohm),
        .load_a   (load_a),
        .ready    (ready),
        .vneg     (vneg)
    );

    // ------------------------------------------------------------------------
    // Firings
    // ------------------------------------------------------------------------

    // A firing is a CKG pulse after a period without one.
    integer firings = 0;
    logic   pulsed_last_period = 1'b0;
    logic   pulsed_this_period = 1'b0;
    event   fired;

    always @(posedge dut.ckg) begin
        pulsed_this_period = 1'b1;
        if (!pulsed_last_period) begin
            firings = firings + 1;
            -> fired;
        end
    end

    always @(negedge clk) begin
        pulsed_last_period = pulsed_this_period;
        pulsed_this_period = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Window averages
    // ------------------------------------------------------------------------

    logic window = 1'b0;
    real  vneg_sum, vneg_min, vneg_max, window_ns;
    real  vddh_start, vddl_start, load_start, stored_start;

    always begin
        #(PERIOD_NS / 16.0);
        if (window) begin
            vneg_sum  = vneg_sum + vneg;
            window_ns = window_ns + PERIOD_NS / 16.0;
            if (vneg < vneg_min) vneg_min = vneg;
            if (vneg > vneg_max) vneg_max = vneg;
        end
    end

    task automatic open_window;
        vneg_sum     = 0.0;
        window_ns    = 0.0;
        vneg_min     = 100.0;
        vneg_max     = -100.0;
        vddh_start   = dut.stages.vddh_charge;
        vddl_start   = dut.stages.vddl_charge;
        load_start   = dut.stages.load_energy;
        stored_start = stored_energy();
        window       = 1'b1;
    endtask

    function automatic real stored_energy;
        return 0.5 * (RESERVOIR_F * vneg * vneg
                      + HOLD_F * (dut.stages.x1 * dut.stages.x1 + dut.stages.x2 * dut.stages.x2));
    endfunction

    function automatic real window_mean;
        return vneg_sum * (PERIOD_NS / 16.0) / window_ns;
    endfunction

    function automatic real window_efficiency;
        real input_energy, output_energy;
        input_energy  = VDDH_V * (dut.stages.vddh_charge - vddh_start)
                      + VDDL_V * (dut.stages.vddl_charge - vddl_start);
        output_energy = (dut.stages.load_energy - load_start) + (stored_energy() - stored_start);
        return 100.0 * output_energy / input_energy;
    endfunction

    // ------------------------------------------------------------------------
    // Trace for plots
    // ------------------------------------------------------------------------

    integer trace;
    string  trace_file;

    initial begin
        trace = 0;
        if ($value$plusargs("trace=%s", trace_file)) begin
            trace = $fopen(trace_file, "w");
            $fdisplay(trace, "time_us,vneg_v,load_ohm");
            forever begin
                #(PERIOD_NS);
                $fdisplay(trace, "%.4f,%.5f,%.1f", $realtime / 1000.0, vneg, load_ohm);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------

    integer code, settle_firings, window_firings;
    logic   regulating;
    real    stop_us, heavy_ohm, light_ohm, step_us;

    initial begin
        if (!$value$plusargs("trim=%d", code)) code = 16;
        if (!$value$plusargs("load_ohm=%f", load_ohm)) load_ohm = 0.0;
        if (!$value$plusargs("load_a=%f", load_a)) load_a = 0.0;
        if (!$value$plusargs("vref=%f", vref)) vref = 1.2;
        trim = code[4:0];
        light_ohm = load_ohm;

        // Every period runs into the load until VNEG settles
        if ($test$plusargs("open")) begin
            force dut.dec = 1'b1;
            #(2.0 * PERIOD_NS) en = 1'b1;
            #(400.0 * PERIOD_NS);
            open_window();
            #(40.0 * PERIOD_NS);
            window = 1'b0;
            $display("vneg_open_v = %.5f", window_mean());
            $display("x1_open_v = %.5f", dut.stages.x1);
            $display("x2_open_v = %.5f", dut.stages.x2);
        end

        // Whole PFM periods from one firing to a later one
        else if ($test$plusargs("regulate")) begin
            #(2.0 * PERIOD_NS) en = 1'b1;
            settle_firings = 6;
            window_firings = 6;
            regulating     = 1'b0;

            // A pump that cannot reach the trip never skips. Its mean is
            // then taken over the last 10 us of 60 us, whole periods of a
            // pump that runs in every one.
            fork
                begin
                    repeat (settle_firings) @(fired);
                    open_window();
                    repeat (window_firings) @(fired);
                    window     = 1'b0;
                    regulating = 1'b1;
                end
                begin
                    #(50000.0);
                    open_window();
                    #(10000.0);
                    window = 1'b0;
                end
            join_any
            disable fork;

            $display("firings = %0d", firings);
            $display("regulating = %0d", regulating);
            $display("vneg_mean_v = %.5f", window_mean());
            $display("vneg_error_pct = %.4f", 100.0 * (window_mean() / TARGET_V - 1.0));
            $display("ripple_mv = %.2f", 1000.0 * (vneg_max - vneg_min));
            $display("efficiency_pct = %.3f", window_efficiency());
            if (regulating)
                $display("pfm_period_us = %.4f", window_ns / window_firings / 1000.0);
            $display("ready = %b", ready);
        end

        // Load steps between two loads, each held for step_us
        else if ($test$plusargs("steps")) begin
            if (!$value$plusargs("heavy_ohm=%f", heavy_ohm)) heavy_ohm = 6000.0;
            if (!$value$plusargs("step_us=%f", step_us)) step_us = 4.0;
            #(2.0 * PERIOD_NS) en = 1'b1;
            repeat (6) @(fired);

            load_ohm = heavy_ohm;
            open_window();
            #(step_us * 1000.0);
            window = 1'b0;
            $display("heavy_high_v = %.5f", vneg_max);
            $display("heavy_low_v = %.5f", vneg_min);

            load_ohm = light_ohm;
            open_window();
            #(step_us * 1000.0);
            window = 1'b0;
            $display("light_high_v = %.5f", vneg_max);
            $display("light_low_v = %.5f", vneg_min);
        end

        else begin
            $display("model_tb: no run named, give +open, +regulate or +steps");
            $fatal(1);
        end
        $finish;
    end

    // A run that never fires or never settles is a failure, not a figure
    initial begin
        if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 200.0;
        #(stop_us * 1000.0);
        $display("model_tb: no result within %.1f us", stop_us);
        $fatal(1);
    end

endmodule
