// Sequencer testbench around the model

`timescale 1ns/1ps

module ctrl_bench;

    localparam real CLOCK_NS = 31.25;
    localparam real TOLERANCE_V = 0.01;

    // Pins
    real  rfin_amp = 0.0;
    real  rfin_phase = 0.0;
    real  env = 0.6;
    real  ibias = 10e-6;
    real  vpa33 = 3.3;
    real  vdd33 = 3.3;
    real  vdrv = 1.8;
    real  vdd18 = 0.0;
    real  rfout_amp;
    real  rfout_phase;
    real  atb;
    logic en = 1'b0;
    logic test = 1'b0;
    logic sel = 1'b0;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic clock_on = 1'b1;

    arbrix_pa dut (
        .rfin_amp    (rfin_amp),
        .rfin_phase  (rfin_phase),
        .rfout_amp   (rfout_amp),
        .rfout_phase (rfout_phase),
        .env         (env),
        .ibias       (ibias),
        .en          (en),
        .test        (test),
        .sel         (sel),
        .clk         (clk),
        .rst_n       (rst_n),
        .atb         (atb),
        .vpa33       (vpa33),
        .vdd33       (vdd33),
        .vdrv        (vdrv),
        .vdd18       (vdd18),
        .vss         (0.0)
    );

    // Run the 32 MHz clock while clock_on is set
    always begin
        #(CLOCK_NS / 2.0);
        clk = clock_on ? !clk : 1'b0;
    end

    // Count checks and failures
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.2f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input real value, input real expected, input real tolerance);
        return value >= expected - tolerance && value <= expected + tolerance;
    endfunction

    // Record the last edge of each signal
    realtime carrier_rose, carrier_fell;
    realtime drive_rose, drive_fell;
    realtime dummy_rose, dummy_fell;
    realtime bias_rose, mod_rose, ctrl_rose, drv_rose, ready_rose;
    realtime atb_vdde_rose, atb_vdde_fell, atb_vg_rose, atb_vg_fell;

    always @(posedge dut.carrier)  carrier_rose  = $realtime;
    always @(negedge dut.carrier)  carrier_fell  = $realtime;
    always @(posedge dut.drive)    drive_rose    = $realtime;
    always @(negedge dut.drive)    drive_fell    = $realtime;
    always @(posedge dut.dummy)    dummy_rose    = $realtime;
    always @(negedge dut.dummy)    dummy_fell    = $realtime;
    always @(posedge dut.en_bias)  bias_rose     = $realtime;
    always @(posedge dut.en_mod)   mod_rose      = $realtime;
    always @(posedge dut.en_ctrl)  ctrl_rose     = $realtime;
    always @(posedge dut.en_drv)   drv_rose      = $realtime;
    always @(posedge dut.ready)    ready_rose    = $realtime;
    always @(posedge dut.atb_vdde) atb_vdde_rose = $realtime;
    always @(negedge dut.atb_vdde) atb_vdde_fell = $realtime;
    always @(posedge dut.atb_vg)   atb_vg_rose   = $realtime;
    always @(negedge dut.atb_vg)   atb_vg_fell   = $realtime;

    // Watch the supply load and the bus all the time
    // A condition must hold for two samples in a row, so that an exchange within one time step
    // passes and a gap of half a nanosecond fails.
    bit unloaded_before = 0;
    bit unloaded_reported = 0;
    bit shorted_before = 0;
    bit shorted_reported = 0;
    bit watching = 1;

    always begin
        bit unloaded_now;
        bit shorted_now;
        #0.25;
        unloaded_now = dut.en_mod && dut.vdde > 0.1 && !dut.dummy && !dut.drive;
        if (unloaded_now && unloaded_before && !unloaded_reported) begin
            failures++;
            unloaded_reported = 1;
            $display("FAIL %0.2f ns: VDDE at %0.3f V with the modulator on and neither dummy load nor drive",
                     $realtime, dut.vdde);
        end
        if (!unloaded_now)
            unloaded_reported = 0;
        unloaded_before = unloaded_now;

        shorted_now = dut.atb_vdde && dut.atb_vg;
        if (shorted_now && shorted_before && !shorted_reported) begin
            failures++;
            shorted_reported = 1;
            $display("FAIL %0.2f ns: both test-bus sources on", $realtime);
        end
        if (!shorted_now)
            shorted_reported = 0;
        shorted_before = shorted_now;
    end

    // Wait for ready, at most 2 us, then for the loop to settle
    task automatic wait_ready(input string what);
        int count;
        for (count = 0; count < 2000 && !dut.ready; count++)
            #1;
        check(dut.ready, {what, ": ready within 2 us"});
    endtask

    task automatic wait_settled;
        #300.7;
    endtask

    function automatic bit every_enable_low;
        return !(dut.en_bias || dut.en_mod || dut.en_ctrl || dut.en_drv || dut.drive || dut.dummy ||
                 dut.atb_vdde || dut.atb_vg || dut.ready);
    endfunction

    // Check the running state with the carrier on
    task automatic expect_running(input string what);
        check(dut.carrier && dut.drive && !dut.dummy, {what, ": drive on, dummy load off"});
        check(near(dut.vdde, 2.0 * env, TOLERANCE_V), $sformatf("%s: VDDE %0.3f V at 2 x ENV", what, dut.vdde));
        check(near(dut.vg, dut.vdde + 0.9, TOLERANCE_V), $sformatf("%s: cascode gate %0.3f V", what, dut.vg));
        check(near(rfout_amp, 1.05 * dut.vdde, TOLERANCE_V), $sformatf("%s: output %0.3f V", what, rfout_amp));
        check(!dut.atb_vdde && !dut.atb_vg && atb == 0.0, {what, ": test bus open"});
    endtask

    // Check test mode with the bus on one source
    task automatic expect_test(input string what, input bit on_gate);
        check(!dut.drive && dut.dummy, {what, ": drive gated, dummy load on"});
        check(rfout_amp == 0.0, $sformatf("%s: output %0.3f V with the drive gated", what, rfout_amp));
        check(near(dut.vdde, 2.0 * env, TOLERANCE_V), $sformatf("%s: VDDE %0.3f V at 2 x ENV", what, dut.vdde));
        check(dut.atb_vg == on_gate && dut.atb_vdde == !on_gate, {what, ": bus source"});
        check(near(atb, on_gate ? dut.vg : dut.vdde, 1e-6),
               $sformatf("%s: bus reads %0.3f V", what, atb));
    endtask

    // Enter test mode, move the bus, and leave
    task automatic walk_test_mode(input bit first_sel);
        realtime entry;
        realtime leave;
        string   name;
        name = $sformatf("test SEL=%0d", first_sel);
        $display("Case: test entry and exit with SEL at %0d", first_sel);

        #17.9 sel = first_sel;
        #23.3 test = 1'b1;
        entry = $realtime;
        #(6.0 * CLOCK_NS);
        check(dummy_rose > entry && drive_fell > entry, {name, ": dummy load and drive exchanged"});
        check(dummy_rose <= drive_fell, {name, ": dummy load on no later than the drive is gated"});
        check((first_sel ? atb_vg_rose : atb_vdde_rose) >= dummy_rose,
               {name, ": bus connected no earlier than the dummy load"});
        wait_settled();
        expect_test({name, " entry"}, first_sel);

        // Force a lower envelope, as the tester does
        #11.3 env = 0.25;
        wait_settled();
        expect_test({name, " forced 0.25 V"}, first_sel);

        // Move the bus to the other source and back
        #13.1 sel = !first_sel;
        #(6.0 * CLOCK_NS);
        expect_test({name, " moved"}, !first_sel);
        if (first_sel)
            check(atb_vdde_rose - atb_vg_fell >= CLOCK_NS - 0.1, {name, ": break before make to VDDE"});
        else
            check(atb_vg_rose - atb_vdde_fell >= CLOCK_NS - 0.1, {name, ": break before make to the gate"});
        #9.7 sel = first_sel;
        #(6.0 * CLOCK_NS);
        expect_test({name, " moved back"}, first_sel);

        // Leave test mode with the carrier still present
        #5.9 env = 0.6;
        wait_settled();
        #19.3 test = 1'b0;
        leave = $realtime;
        #(6.0 * CLOCK_NS);
        check(drive_rose > leave && dummy_fell > leave, {name, ": drive and dummy load exchanged at exit"});
        check(dummy_fell >= drive_rose, {name, ": dummy load off no earlier than the drive returns"});
        check((first_sel ? atb_vg_fell : atb_vdde_fell) > leave, {name, ": bus opened at exit"});
        wait_settled();
        expect_running({name, " exit"});
    endtask

    // Clear the sequencer with the clock stopped
    task automatic clear_without_clock(input bit by_reset);
        real     vdde_before;
        string   name;
        name = by_reset ? "RST_N low" : "EN low";
        $display("Case: %s with the clock stopped", name);

        #7.7 clock_on = 1'b0;
        #(2.0 * CLOCK_NS + 3.1);
        vdde_before = dut.vdde;
        if (by_reset)
            rst_n = 1'b0;
        else
            en = 1'b0;
        #0.01;
        check(every_enable_low(), {name, ": every enable clear at once"});
        #150.0;
        check(dut.vdde < 0.1 * vdde_before,
               $sformatf("%s: VDDE falls from %0.3f to %0.3f V", name, vdde_before, dut.vdde));
        check(rfout_amp == 0.0 && atb == 0.0, {name, ": output and bus off"});

        // Return the pin, and nothing may start without the clock
        #21.9;
        if (by_reset)
            rst_n = 1'b1;
        else
            en = 1'b1;
        #200.0;
        check(every_enable_low() && dut.vdde < 0.01, {name, ": nothing starts while the clock is stopped"});

        // Restart the clock and the sequence
        #3.3 clock_on = 1'b1;
        wait_ready({name, " restart"});
        wait_settled();
        expect_running({name, " restart"});
    endtask

    // Walk every sequence
    initial begin
        realtime start;
        real     vdde_peak;
        real     peak_ns;
        int      count;

        // Power-up, EN and RST_N already high while VDD18 is missing
        $display("Case: power-up");
        #20.3 rst_n = 1'b1;
        #11.1 en = 1'b1;
        #300.0;
        check(every_enable_low() && dut.vdde == 0.0, "power-up: every enable low while VDD18 is missing");
        for (count = 0; count < 18; count++)
            #1.3 vdd18 = vdd18 + 0.1;
        start = $realtime;
        wait_ready("power-up");
        check(bias_rose > start && mod_rose > bias_rose, "power-up: bias before the modulator");
        check(dummy_rose == mod_rose, "power-up: dummy load with the modulator");
        check(ctrl_rose > mod_rose, "power-up: control circuit after the modulator");
        check(drv_rose > ctrl_rose && ready_rose >= drv_rose, "power-up: driver last");
        #1.7;
        check(dut.dummy && !dut.drive && !dut.carrier, "power-up: drive held and dummy load on without a carrier");
        check(near(dut.vdde, 2.0 * env, TOLERANCE_V),
               $sformatf("power-up: VDDE %0.3f V at 2 x ENV", dut.vdde));
        check(rfout_amp == 0.0, "power-up: no output without a carrier");

        // Carrier start
        $display("Case: carrier start");
        #37.3 rfin_amp = 0.05;
        #40.0;
        check(!dut.carrier && !dut.drive, "carrier start: 50 mV at RFIN is not a carrier");
        #3.9 rfin_amp = 0.316;
        start = $realtime;
        #40.0;
        check(carrier_rose - start > 5.0 && carrier_rose - start < 10.0,
               $sformatf("carrier start: detector after %0.2f ns", carrier_rose - start));
        check(drive_rose >= carrier_rose, "carrier start: drive released after the carrier is seen");
        check(dummy_fell == drive_rose, "carrier start: dummy load out as the drive comes in");
        wait_settled();
        expect_running("carrier start");

        // Carrier loss and return
        $display("Case: carrier loss and return");
        #53.1 rfin_amp = 0.0;
        start = $realtime;
        #40.0;
        check(dummy_rose > start && dummy_rose - start <= 10.0,
               $sformatf("carrier loss: dummy load back after %0.2f ns", dummy_rose - start));
        check(drive_fell == dummy_rose, "carrier loss: drive gated as the dummy load returns");
        check(rfout_amp == 0.0, "carrier loss: no output");
        #61.7 rfin_amp = 0.316;
        start = $realtime;
        #40.0;
        check(drive_rose > start && drive_rose >= carrier_rose,
               $sformatf("carrier return: drive released %0.2f ns after RFIN, once the carrier is back",
                         drive_rose - start));
        wait_settled();
        expect_running("carrier return");

        // Envelope step against the second-order response of the linear parameters
        // Overshoot exp(-pi zeta / sqrt(1 - zeta^2)) = 4.60% and peak at 1 / (2 fn sqrt(1 - zeta^2)) = 28.0 ns
        $display("Case: envelope step");
        #21.7 env = 0.7;
        start = $realtime;
        vdde_peak = 0.0;
        peak_ns = 0.0;
        for (count = 0; count < 1000; count++) begin
            #0.1;
            if (dut.vdde > vdde_peak) begin
                vdde_peak = dut.vdde;
                peak_ns = $realtime - start;
            end
        end
        check(near((vdde_peak - 1.4) / 0.2, 0.046, 0.003),
              $sformatf("envelope step: overshoot %0.2f%% of the step", 100.0 * (vdde_peak - 1.4) / 0.2));
        check(near(peak_ns, 28.0, 0.6), $sformatf("envelope step: peak after %0.2f ns", peak_ns));
        #13.7 env = 0.6;
        wait_settled();
        expect_running("envelope step back");

        // Test mode on either bus source
        walk_test_mode(1'b0);
        walk_test_mode(1'b1);

        // ENV above full scale
        $display("Case: ENV above full scale");
        #12.9 env = 1.2;
        wait_settled();
        check(near(dut.vdde, 1.6, TOLERANCE_V), $sformatf("ENV 1.2 V: VDDE %0.3f V clamps at 1.6 V", dut.vdde));
        #7.3 env = 1.8;
        vdde_peak = 0.0;
        for (count = 0; count < 300; count++) begin
            #1;
            if (dut.vdde > vdde_peak)
                vdde_peak = dut.vdde;
        end
        check(near(dut.vdde, 1.6, TOLERANCE_V) && vdde_peak < 1.6 + TOLERANCE_V,
               $sformatf("ENV 1.8 V: VDDE %0.3f V, peak %0.3f V", dut.vdde, vdde_peak));
        #4.1 env = 0.6;
        wait_settled();
        expect_running("ENV back in range");

        // EN and RST_N low without the clock
        clear_without_clock(1'b0);
        clear_without_clock(1'b1);

        // VDD18 lost while running
        $display("Case: VDD18 lost");
        #31.7 vdde_peak = dut.vdde;
        vdd18 = 1.2;
        #0.01;
        check(every_enable_low(), "VDD18 lost: every enable clear");
        #150.0;
        check(dut.vdde < 0.1 * vdde_peak, $sformatf("VDD18 lost: VDDE falls to %0.3f V", dut.vdde));
        #13.3 vdd18 = 1.8;
        wait_ready("VDD18 back");
        wait_settled();
        expect_running("VDD18 back");

        // IBIAS lost while running
        $display("Case: IBIAS lost");
        #17.1 vdde_peak = dut.vdde;
        ibias = 0.0;
        #150.0;
        check(dut.vdde < 0.1 * vdde_peak, $sformatf("IBIAS lost: VDDE falls to %0.3f V", dut.vdde));
        check(!dut.carrier && !dut.drive && rfout_amp == 0.0, "IBIAS lost: no carrier seen, drive gated");
        #9.1 ibias = 10e-6;
        wait_settled();
        expect_running("IBIAS back");

        // Power-up with TEST already high, as a tester does
        $display("Case: power-up in test mode");
        #23.9 en = 1'b0;
        #101.3 test = 1'b1;
        sel = 1'b0;
        #37.7 en = 1'b1;
        start = $realtime;
        wait_ready("power-up in test mode");
        wait_settled();
        check(drive_rose < start, "power-up in test mode: the drive is never released");
        expect_test("power-up in test mode", 1'b0);
        #14.3 test = 1'b0;
        wait_settled();
        expect_running("power-up in test mode, exit");

        // Report, counting the two watches as checks
        checks += 2;
        $display("ctrl_bench: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
