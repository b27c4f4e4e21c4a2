// Arbrix real-number model

`timescale 1ns/1ps

module arbrix_pa #(
    // Carrier detector, after the modes testbench (7.03 ns to start and 8.85 ns after
    // loss at ss_cold) and the cardet trip of 62 to 95 mV peak over the corners
    parameter real CARRIER_TRIP_V   = 0.08,
    parameter real CARRIER_START_NS = 7.0,
    parameter real CARRIER_LOSS_NS  = 9.0,

    // Supply and bias detectors
    parameter real VDD18_MIN_V = 1.5,
    parameter real VDD33_MIN_V = 2.5,
    parameter real VDRV_MIN_V  = 1.2,
    parameter real IBIAS_MIN_A = 5e-6,

    // Integration step and the discharge of VDDE with the modulator off
    parameter real STEP_NS  = 0.1,
    parameter real DECAY_NS = 30.0
) (
    input  real  rfin_amp,     // RFIN carrier amplitude at the pin, V peak
    input  real  rfin_phase,   // RFIN carrier phase, degrees
    output real  rfout_amp,    // RFOUT carrier amplitude across the 50 ohm load, V peak
    output real  rfout_phase,  // degrees
    input  real  env,          // V, full scale 0.8 V
    input  real  ibias,        // A, 10 uA nominal
    input  logic en, test, sel, clk, rst_n,
    output real  atb,          // V
    input  real  vpa33, vdd33, vdrv, vdd18, vss   // V
);

    localparam real PI = 3.14159265358979323846;

    // Parameter file
    real env_full_v;
    real loop_fn_hz;
    real loop_zeta;
    int  points;
    real table_data[];  // points rows of vdde_v, amplitude_v, phase_deg, vg_v

    // Analog state
    real vdde;
    real slope;  // dVDDE/dt, V/s
    real vg;

    // Logic
    logic carrier;
    logic detector_seen;
    logic detector_last;
    real  detector_changed_ns;
    logic vdd18_ok;
    logic vdd33_ok;
    logic vdrv_ok;
    logic biased;
    logic ctrl_en_bias, ctrl_en_mod, ctrl_en_ctrl, ctrl_en_drv;
    logic ctrl_drive, ctrl_dummy, ctrl_atb_vdde, ctrl_atb_vg, ctrl_ready;
    logic en_bias, en_mod, en_ctrl, en_drv, drive, dummy, atb_vdde, atb_vg, ready;

    // Detect the supplies
    // Below VDD18_MIN_V the VDD18 detector resets the logic and the shifters, so every enable is low.
    assign vdd18_ok = (vdd18 - vss) > VDD18_MIN_V;
    assign vdd33_ok = (vdd33 - vss) > VDD33_MIN_V && (vpa33 - vss) > VDD33_MIN_V;
    assign vdrv_ok  = (vdrv - vss) > VDRV_MIN_V;

    // Run the sequencer
    pa_ctrl sequencer (
        .en       (en),
        .test     (test),
        .sel      (sel),
        .clk      (clk),
        .rst_n    (rst_n && vdd18_ok),
        .carrier  (carrier),
        .en_bias  (ctrl_en_bias),
        .en_mod   (ctrl_en_mod),
        .en_ctrl  (ctrl_en_ctrl),
        .en_drv   (ctrl_en_drv),
        .drive    (ctrl_drive),
        .dummy    (ctrl_dummy),
        .atb_vdde (ctrl_atb_vdde),
        .atb_vg   (ctrl_atb_vg),
        .ready    (ctrl_ready)
    );

    // Gate the enables with the VDD18 detector
    assign en_bias  = vdd18_ok && ctrl_en_bias;
    assign en_mod   = vdd18_ok && ctrl_en_mod;
    assign en_ctrl  = vdd18_ok && ctrl_en_ctrl;
    assign en_drv   = vdd18_ok && ctrl_en_drv;
    assign drive    = vdd18_ok && ctrl_drive;
    assign dummy    = vdd18_ok && ctrl_dummy;
    assign atb_vdde = vdd18_ok && ctrl_atb_vdde;
    assign atb_vg   = vdd18_ok && ctrl_atb_vg;
    assign ready    = vdd18_ok && ctrl_ready;

    // Bias the blocks from IBIAS
    assign biased = en_bias && ibias >= IBIAS_MIN_A;

    // Compare RFIN with the detector trip
    assign detector_seen = biased && rfin_amp > CARRIER_TRIP_V;

    // Read one table entry
    function automatic real entry(input int row, input int column);
        return table_data[4 * row + column];
    endfunction

    // Interpolate a column linearly in VDDE, clamped at the table ends
    function automatic real lookup(input int column, input real vdde_v);
        int  row;
        real fraction;
        if (vdde_v <= entry(0, 0))
            return entry(0, column);
        if (vdde_v >= entry(points - 1, 0))
            return entry(points - 1, column);
        row = 0;
        while (entry(row + 1, 0) < vdde_v)
            row++;
        fraction = (vdde_v - entry(row, 0)) / (entry(row + 1, 0) - entry(row, 0));
        return entry(row, column) + fraction * (entry(row + 1, column) - entry(row, column));
    endfunction

    // Load the parameter file
    task automatic load_parameters;
        string path;
        string line;
        string key;
        string extra;
        string expected[4];
        real   value;
        real   row_values[4];
        int    fd;
        int    count;
        int    line_number;
        int    key_index;
        int    row;
        int    i;

        expected = '{"env_full_v", "loop_fn_hz", "loop_zeta", "points"};
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "arbrix_pa: no parameter file, give +params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "arbrix_pa: cannot open parameter file %s", path);

        line_number = 0;
        key_index = 0;
        row = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0)
                break;
            line_number++;

            // Drop comments and blank lines
            for (i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            if ($sscanf(line, "%s", key) < 1)
                continue;

            // Read the keys in their fixed order
            if (key_index < 4) begin
                if (key_index == 3) begin
                    count = $sscanf(line, "%s %d %s", key, points, extra);
                    value = points;
                end else
                    count = $sscanf(line, "%s %f %s", key, value, extra);
                if (count != 2 || key != expected[key_index])
                    $fatal(1, "arbrix_pa: %s line %0d: expected '%s VALUE', read '%s'",
                           path, line_number, expected[key_index], line);
                case (key_index)
                    0: env_full_v = value;
                    1: loop_fn_hz = value;
                    2: loop_zeta  = value;
                    3: begin
                        if (points < 2)
                            $fatal(1, "arbrix_pa: %s line %0d: %0d table points, at least 2 needed",
                                   path, line_number, points);
                        table_data = new[4 * points];
                    end
                endcase
                if (value <= 0.0)
                    $fatal(1, "arbrix_pa: %s line %0d: %s must be positive", path, line_number, key);
                key_index++;
                continue;
            end

            // Read a table row
            count = $sscanf(line, "%f %f %f %f %s", row_values[0], row_values[1], row_values[2],
                            row_values[3], extra);
            if (count != 4)
                $fatal(1, "arbrix_pa: %s line %0d: expected four numbers, read '%s'",
                       path, line_number, line);
            if (row >= points)
                $fatal(1, "arbrix_pa: %s line %0d: more rows than the %0d points", path, line_number,
                       points);
            if (row > 0 && row_values[0] <= entry(row - 1, 0))
                $fatal(1, "arbrix_pa: %s line %0d: VDDE %g V does not rise", path, line_number,
                       row_values[0]);
            for (i = 0; i < 4; i++)
                table_data[4 * row + i] = row_values[i];
            row++;
        end
        $fclose(fd);

        if (key_index < 4)
            $fatal(1, "arbrix_pa: %s ends before key %s", path, expected[key_index]);
        if (row < points)
            $fatal(1, "arbrix_pa: %s holds %0d rows, not %0d", path, row, points);
        $display("arbrix_pa: %s, %0d points, loop %g MHz, damping %g", path, points,
                 loop_fn_hz / 1e6, loop_zeta);
    endtask

    // Envelope loop, d2v/dt2 = wn^2 (target - v) - 2 zeta wn dv/dt
    function automatic real acceleration(input real target, input real v, input real dv_dt);
        real wn;
        wn = 2.0 * PI * loop_fn_hz;
        return wn * wn * (target - v) - 2.0 * loop_zeta * wn * dv_dt;
    endfunction

    // Advance the analog side by one step
    task automatic advance;
        real  dt;
        real  target;
        real  k1_v, k2_v, k3_v, k4_v;
        real  k1_s, k2_s, k3_s, k4_s;
        logic switching;

        dt = STEP_NS * 1e-9;

        // Delay the detector output, inertially
        if (detector_seen !== detector_last) begin
            detector_last = detector_seen;
            detector_changed_ns = $realtime;
        end
        if (carrier !== detector_last && $realtime - detector_changed_ns >=
                (detector_last ? CARRIER_START_NS : CARRIER_LOSS_NS) - 0.5 * STEP_NS)
            carrier = detector_last;

        // Follow the target through the envelope loop, by fourth-order Runge-Kutta
        // target = 2 min(ENV, env_full),  d2v/dt2 = wn^2 (target - v) - 2 zeta wn dv/dt
        if (en_mod && biased && vdd33_ok) begin
            target = 2.0 * (env - vss < env_full_v ? env - vss : env_full_v);
            if (target < 0.0)
                target = 0.0;
            k1_v = slope;
            k1_s = acceleration(target, vdde, slope);
            k2_v = slope + 0.5 * dt * k1_s;
            k2_s = acceleration(target, vdde + 0.5 * dt * k1_v, k2_v);
            k3_v = slope + 0.5 * dt * k2_s;
            k3_s = acceleration(target, vdde + 0.5 * dt * k2_v, k3_v);
            k4_v = slope + dt * k3_s;
            k4_s = acceleration(target, vdde + dt * k3_v, k4_v);
            vdde  = vdde + dt / 6.0 * (k1_v + 2.0 * k2_v + 2.0 * k3_v + k4_v);
            slope = slope + dt / 6.0 * (k1_s + 2.0 * k2_s + 2.0 * k3_s + k4_s);
        end else begin
            // dv/dt = -v / tau
            vdde  = vdde * $exp(-STEP_NS / DECAY_NS);
            slope = -vdde / (DECAY_NS * 1e-9);
        end

        // Hold VDDE at or above VSS, since the pass device only sources
        if (vdde < 0.0) begin
            vdde  = 0.0;
            slope = 0.0;
        end

        // Set the cascode gate
        // vg = vg_v(VDDE) with the control circuit on, else parked on VDDE
        vg = (en_ctrl && biased && vdd33_ok) ? lookup(3, vdde) : vdde;

        // Set the output
        // A = amplitude_v(VDDE), phase = RFIN phase + phase_deg(VDDE) while the stage switches.
        // With the drive gated the switch gate is clamped low, so the output is taken as zero.
        switching = drive && biased && vdrv_ok && rfin_amp > CARRIER_TRIP_V;
        rfout_amp   = switching ? lookup(1, vdde) : 0.0;
        rfout_phase = switching ? rfin_phase + lookup(2, vdde) : rfin_phase;

        // Drive the test bus
        // The open bus is pulled to VSS by the tester's 10 Mohm.
        atb = atb_vdde ? vdde : atb_vg ? vg : 0.0;
    endtask

    // Start from rest and integrate at a fixed step
    initial begin
        vdde = 0.0;
        slope = 0.0;
        vg = 0.0;
        rfout_amp = 0.0;
        rfout_phase = 0.0;
        atb = 0.0;
        carrier = 1'b0;
        detector_last = 1'b0;
        detector_changed_ns = 0.0;
        load_parameters();
        forever begin
            #(STEP_NS);
            advance();
        end
    end

endmodule
