// ----------------------------------------------------------------------------
// pump_ctrl.sv   enable sync, whole-cycle clock gate, ready flag
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pump_ctrl (
    input  logic clk,
    input  logic en,
    input  logic dec,
    output logic ckg,
    output logic ready
);

    localparam int RUNS_BEFORE_READY = 32;

    // Enable synchroniser
    // EN clears asynchronously; its release reaches the gate two clocks later.
    logic en_meta, en_sync;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // Whole-cycle clock gate
    // The kit cell's latch is open while clk is low, so a decision that
    // arrives during the low phase gates the whole next high pulse and
    // never cuts one short.
    logic run;

    assign run = en_sync & dec;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (run),
        .GCLK (ckg)
    );

    // Ready after enough run cycles and a skip
    // A skip before any pumping (VREF missing, tap near 0 V) cannot set it.
    // With VREF missing and a comparator that fires at 0 V, the first
    // decision after EN is a run that stops after one cycle, and READY is
    // then held low until EN falls. A start from 0 V runs many cycles before
    // its first skip, and a charged reservoir's first decision is a skip.
    logic [5:0] runs;
    logic       decided, first_run, vref_missing;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            runs         <= '0;
            ready        <= 1'b0;
            decided      <= 1'b0;
            first_run    <= 1'b0;
            vref_missing <= 1'b0;
        end else if (en_sync) begin
            decided <= 1'b1;
            if (!decided)
                first_run <= dec;
            if (dec) begin
                if (runs != RUNS_BEFORE_READY[5:0])
                    runs <= runs + 6'd1;
            end else begin
                if (first_run && runs == 6'd1)
                    vref_missing <= 1'b1;
                if (runs == RUNS_BEFORE_READY[5:0] && !vref_missing)
                    ready <= 1'b1;
            end
        end
    end

endmodule
