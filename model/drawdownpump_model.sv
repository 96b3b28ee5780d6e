// ----------------------------------------------------------------------------
// drawdownpump_model.sv   real-number model of the regulated pump
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Pump stages, hold capacitors and reservoir
// ----------------------------------------------------------------------------

// Each stage is its open-circuit step with an output resistance. A running
// period moves the charge (step_k - (vin_k - vout_k)) / r_k times the clock
// period from the stage's output node to its input node. Both transfers of
// a cycle are over by the time the comparator samples, so that charge flows
// in the first TRANSFER_NS of the period.
module pump_stages #(
    parameter real STEP1_V          = 3.0,
    parameter real STEP2_V          = 3.0,
    parameter real STEP3_V          = 3.0,
    parameter real OUTPUT1_OHM      = 500.0,
    parameter real OUTPUT2_OHM      = 500.0,
    parameter real OUTPUT3_OHM      = 500.0,
    parameter real HOLD_F           = 28.1e-12,
    parameter real RESERVOIR_F      = 400.0e-12,
    parameter real BLEEDER_OHM      = 2.0e6,
    parameter real DIVIDER_OHM      = 730.0e3,
    parameter real VDDH_CYCLE_C     = 0.0,
    parameter real VDDH_PER_PUMPED  = 1.0,
    parameter real VDDL_CYCLE_C     = 0.0,
    parameter real VDDL_PERIOD_C    = 0.0,
    parameter real PERIOD_NS        = 25.0,
    parameter real TRANSFER_NS      = 20.3,
    parameter int  STEPS_PER_PERIOD = 32
) (
    input  logic clk,
    input  logic ckg,
    input  real  vref,
    input  real  load_ohm,
    input  real  load_a,
    output real  x1,
    output real  x2,
    output real  vneg,
    output real  vddh_charge,
    output real  vddl_charge,
    output real  load_energy
);

    localparam real    DT_NS          = PERIOD_NS / STEPS_PER_PERIOD;
    localparam real    DT             = DT_NS * 1.0e-9;
    localparam integer TRANSFER_STEPS = $rtoi(TRANSFER_NS / DT_NS + 0.5);
    localparam real    CROWDING       = real'(STEPS_PER_PERIOD) / TRANSFER_STEPS;

    real    i1, i2, i3, i_load, i_divider;
    real    pumped;
    logic   running;
    integer steps_left;

    initial begin
        x1          = 0.0;
        x2          = 0.0;
        vneg        = 0.0;
        vddh_charge = 0.0;
        vddl_charge = 0.0;
        load_energy = 0.0;
        running     = 1'b0;
        steps_left  = 0;
    end

    // Pump cycle
    always @(posedge ckg) begin
        steps_left  = TRANSFER_STEPS;
        running     = 1'b1;
        vddl_charge = vddl_charge + VDDL_CYCLE_C;
    end

    // Clocking at rest
    always @(posedge clk)
        vddl_charge = vddl_charge + VDDL_PERIOD_C;

    // Node equations
    always begin
        #(DT_NS);

        if (running) begin
            i1 = CROWDING * (STEP1_V - (0.0 - x1)) / OUTPUT1_OHM;
            i2 = CROWDING * (STEP2_V - (x1 - x2)) / OUTPUT2_OHM;
            i3 = CROWDING * (STEP3_V - (x2 - vneg)) / OUTPUT3_OHM;
        end else begin
            i1 = 0.0;
            i2 = 0.0;
            i3 = 0.0;
        end

        i_load    = load_a + ((load_ohm > 0.0) ? -vneg / load_ohm : 0.0);
        i_divider = (vref - vneg) / DIVIDER_OHM;

        x1   = x1   + DT * (-i1 + i2 - x1 / BLEEDER_OHM) / HOLD_F;
        x2   = x2   + DT * (-i2 + i3 - x2 / BLEEDER_OHM) / HOLD_F;
        vneg = vneg + DT * (-i3 + i_load + i_divider) / RESERVOIR_F;

        pumped      = DT * (i1 + i2 + i3);
        vddh_charge = vddh_charge + VDDH_PER_PUMPED * pumped;
        load_energy = load_energy - DT * i_load * vneg;

        if (running) begin
            steps_left = steps_left - 1;
            if (steps_left == 0) begin
                running     = 1'b0;
                vddh_charge = vddh_charge + VDDH_CYCLE_C;
            end
        end
    end

endmodule

// ----------------------------------------------------------------------------
// Divider, tap selection and comparator
// ----------------------------------------------------------------------------

// The selected tap sits at share * VREF + (1 - share) * VNEG. The comparator
// samples once a period and asks for a run while the tap is above its offset.
module regulator_model #(
    parameter        SHARE_FILE      = "none",
    parameter real   OFFSET_V        = 0.0,
    parameter real   SAMPLE_DELAY_NS = 8.0,
    parameter real   DECISION_NS     = 1.0
) (
    input  logic       clk,
    input  logic [4:0] trim,
    input  real        vref,
    input  real        vneg,
    output logic       dec
);

    real    share [0:31];
    real    tap;
    integer file, code, count;

    initial begin
        for (code = 0; code < 32; code = code + 1)
            share[code] = 0.8191 + 0.000881 * code;

        if (SHARE_FILE != "none") begin
            file = $fopen(SHARE_FILE, "r");
            if (file == 0) begin
                $display("regulator_model: cannot open %s", SHARE_FILE);
                $fatal(1);
            end
            for (code = 0; code < 32; code = code + 1) begin
                count = $fscanf(file, "%f", share[code]);
                if (count != 1) begin
                    $display("regulator_model: %s holds fewer than 32 shares", SHARE_FILE);
                    $fatal(1);
                end
            end
            $fclose(file);
        end

        dec = 1'b0;
    end

    // Sample after CLK falls, decide a little later
    always @(negedge clk) begin
        #(SAMPLE_DELAY_NS);
        tap = share[trim] * vref + (1.0 - share[trim]) * vneg;
        #(DECISION_NS);
        dec = (tap > OFFSET_V);
    end

endmodule

// ----------------------------------------------------------------------------
// Whole pump around the controller
// ----------------------------------------------------------------------------

module drawdownpump_model #(
    parameter real   STEP1_V          = 3.0,
    parameter real   STEP2_V          = 3.0,
    parameter real   STEP3_V          = 3.0,
    parameter real   OUTPUT1_OHM      = 500.0,
    parameter real   OUTPUT2_OHM      = 500.0,
    parameter real   OUTPUT3_OHM      = 500.0,
    parameter real   HOLD_F           = 28.1e-12,
    parameter real   RESERVOIR_F      = 400.0e-12,
    parameter real   BLEEDER_OHM      = 2.0e6,
    parameter real   DIVIDER_OHM      = 730.0e3,
    parameter real   VDDH_CYCLE_C     = 0.0,
    parameter real   VDDH_PER_PUMPED  = 1.0,
    parameter real   VDDL_CYCLE_C     = 0.0,
    parameter real   VDDL_PERIOD_C    = 0.0,
    parameter        SHARE_FILE       = "none",
    parameter real   OFFSET_V         = 0.0,
    parameter real   SAMPLE_DELAY_NS  = 8.0,
    parameter real   DECISION_NS      = 1.0,
    parameter real   VREF_TRIP_V      = 0.6
) (
    input  logic       clk,
    input  logic       en,
    input  logic [4:0] trim,
    input  real        vref,
    input  real        load_ohm,
    input  real        load_a,
    output logic       ready,
    output real        vneg
);

    logic dec, ckg;
    real  x1, x2, vddh_charge, vddl_charge, load_energy;

    // Reference detector, an inverter pair on VREF
    logic vref_ok;

    assign vref_ok = (vref > VREF_TRIP_V);

    pump_ctrl control (
        .clk     (clk),
        .en      (en),
        .dec     (dec),
        .vref_ok (vref_ok),
        .ckg     (ckg),
        .ready   (ready)
    );

    regulator_model #(
        .SHARE_FILE      (SHARE_FILE),
        .OFFSET_V        (OFFSET_V),
        .SAMPLE_DELAY_NS (SAMPLE_DELAY_NS),
        .DECISION_NS     (DECISION_NS)
    ) regulator (
        .clk  (clk),
        .trim (trim),
        .vref (vref),
        .vneg (vneg),
        .dec  (dec)
    );

    pump_stages #(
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
        .VDDL_PERIOD_C   (VDDL_PERIOD_C)
    ) stages (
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

endmodule
