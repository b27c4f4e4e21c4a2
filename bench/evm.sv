// OFDM envelope through the model

`timescale 1ns/1ps

module evm_bench;

    localparam real CLOCK_NS = 31.25;

    real  rfin_amp = 0.0;
    real  rfin_phase = 0.0;
    real  env = 0.0;
    real  rfout_amp;
    real  rfout_phase;
    real  atb;
    logic en = 1'b0;
    logic clk = 1'b0;
    logic rst_n = 1'b0;

    arbrix_pa dut (
        .rfin_amp    (rfin_amp),
        .rfin_phase  (rfin_phase),
        .rfout_amp   (rfout_amp),
        .rfout_phase (rfout_phase),
        .env         (env),
        .ibias       (10e-6),
        .en          (en),
        .test        (1'b0),
        .sel         (1'b0),
        .clk         (clk),
        .rst_n       (rst_n),
        .atb         (atb),
        .vpa33       (3.3),
        .vdd33       (3.3),
        .vdrv        (1.8),
        .vdd18       (1.8),
        .vss         (0.0)
    );

    always #(CLOCK_NS / 2.0) clk = !clk;

    initial begin
        string stimulus_path;
        string response_path;
        int    stimulus;
        int    response;
        int    count;
        int    samples;
        real   step_ns;
        real   env_v;
        real   phase_deg;

        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("response=%s", response_path))
            $fatal(1, "evm: give +stimulus=FILE and +response=FILE");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "evm: cannot open %s", stimulus_path);
        if ($fscanf(stimulus, "%f", step_ns) != 1 || step_ns <= 0.0)
            $fatal(1, "evm: %s does not begin with the sample step", stimulus_path);
        response = $fopen(response_path, "w");
        if (response == 0)
            $fatal(1, "evm: cannot write %s", response_path);

        // Start the amplifier and the carrier at a low envelope
        #20.3 rst_n = 1'b1;
        #11.1 en = 1'b1;
        env = 0.08;
        for (count = 0; count < 2000 && !dut.ready; count++)
            #1;
        if (!dut.ready)
            $fatal(1, "evm: the amplifier never became ready");
        #7.9 rfin_amp = 0.316;
        #300.0;
        $display("loop_fn_hz = %g", dut.loop_fn_hz);
        $display("loop_zeta = %g", dut.loop_zeta);

        // Play the envelope and phase, and sample the output halfway through each step
        samples = 0;
        while ($fscanf(stimulus, "%f %f", env_v, phase_deg) == 2) begin
            env = env_v;
            rfin_phase = phase_deg;
            #(step_ns / 2.0);
            $fdisplay(response, "%.9e %.9e", rfout_amp, rfout_phase);
            #(step_ns / 2.0);
            samples++;
        end
        if (!$feof(stimulus))
            $fatal(1, "evm: %s line %0d does not parse", stimulus_path, samples + 2);
        $fclose(stimulus);
        $fclose(response);
        $display("evm: %0d samples played", samples);
        $finish;
    end

endmodule
