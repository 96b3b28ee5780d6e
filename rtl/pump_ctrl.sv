// ----------------------------------------------------------------------------
// pump_ctrl.sv   enable sync, whole-cycle clock gate, ready flag
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pump_ctrl (
    input  logic clk,
    input  logic en,
    input  logic dec,
    input  logic vref_ok,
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

    // Reference detector synchroniser
    // VREF_OK comes from an inverter pair on VREF, asynchronous to CLK.
    logic vref_meta, vref_sync;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            vref_meta <= 1'b0;
            vref_sync <= 1'b0;
        end else begin
            vref_meta <= vref_ok;
            vref_sync <= vref_meta;
        end
    end

    // Ready after enough run cycles and a skip
    // A skip before any pumping cannot set it. The comparator's decisions
    // cannot tell a missing VREF from a charged reservoir (design review
    // R9), so READY also needs the reference detector. A reference lost
    // while enabled holds READY low until EN falls, because the loop follows
    // a returning VREF and VNEG is far from its level while it ramps.
    logic [5:0] runs;
    logic       vref_lost;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            runs      <= '0;
            ready     <= 1'b0;
            vref_lost <= 1'b0;
        end else if (en_sync) begin
            if (dec && runs != RUNS_BEFORE_READY[5:0])
                runs <= runs + 6'd1;
            if (!vref_sync)
                vref_lost <= 1'b1;
            if (!vref_sync || vref_lost)
                ready <= 1'b0;
            else if (!dec && runs == RUNS_BEFORE_READY[5:0])
                ready <= 1'b1;
        end
    end

endmodule
