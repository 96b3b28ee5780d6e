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
    localparam int RUNS_UNBROKEN     = 8;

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
    // A skip before eight unbroken runs restarts the count, because with
    // VREF missing a negative comparator offset fires single runs far
    // apart, and their total would otherwise reach the limit.
    logic [5:0] runs;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            runs  <= '0;
            ready <= 1'b0;
        end else if (en_sync) begin
            if (dec) begin
                if (runs != RUNS_BEFORE_READY[5:0])
                    runs <= runs + 6'd1;
            end else if (runs == RUNS_BEFORE_READY[5:0]) begin
                ready <= 1'b1;
            end else if (runs < RUNS_UNBROKEN[5:0]) begin
                runs <= '0;
            end
        end
    end

endmodule
