// ----------------------------------------------------------------------------
// pump_ctrl_reset_tb.sv   unknown outputs of the netlist after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pump_ctrl_reset_tb;

    localparam real PERIOD_NS     = 25.0;
    localparam int  RESET_PERIODS = 4;
    localparam int  RUN_PERIODS   = 16;

    logic clk = 1'b0;
    logic en  = 1'b0;
    logic dec = 1'b0;
    logic vref_ok = 1'b1;
    wire  ckg, ready;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    pump_ctrl dut (
        .clk     (clk),
        .en      (en),
        .dec     (dec),
        .vref_ok (vref_ok),
        .ckg     (ckg),
        .ready   (ready)
    );

    // ------------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------------

    // A seeded pattern, changed in the low phase well ahead of CLK rising
    integer seed = 2093;

    always @(negedge clk) begin
        #(PERIOD_NS / 4.0);
        dec = $random(seed);
    end

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------

    // Every register starts unknown. Both outputs are sampled in the middle
    // of each phase from the first CLK rise, through the reset and the first
    // periods after EN rises.
    integer samples  = 0;
    integer unknowns = 0;

    task automatic sample(input string phase);
        samples = samples + 2;
        if (ckg !== 1'b0 && ckg !== 1'b1) begin
            unknowns = unknowns + 1;
            $display("unknown: CKG is %b at %0.1f ns (%s)", ckg, $realtime, phase);
        end
        if (ready !== 1'b0 && ready !== 1'b1) begin
            unknowns = unknowns + 1;
            $display("unknown: READY is %b at %0.1f ns (%s)", ready, $realtime, phase);
        end
    endtask

    task automatic sample_period(input string phase);
        @(posedge clk);
        #(PERIOD_NS / 4.0);
        sample(phase);
        @(negedge clk);
        #(PERIOD_NS / 4.0);
        sample(phase);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        repeat (RESET_PERIODS) sample_period("reset");

        // EN rises in the low phase, away from either edge
        @(negedge clk);
        #(PERIOD_NS / 8.0);
        en = 1'b1;
        repeat (RUN_PERIODS) sample_period("enabled");

        $display("sequence: %0d output values sampled", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
