// Arbrix model at static envelope levels

`timescale 1ns/1ps

module model_levels;

    real  rfin_amp;
    real  rfin_phase;
    real  rfout_amp;
    real  rfout_phase;
    real  env;
    real  ibias;
    real  atb;
    real  vpa33;
    real  vdd33;
    real  vdrv;
    real  vdd18;
    real  vss;
    logic en;
    logic test;
    logic sel;
    logic clk;
    logic rst_n;

    integer first;
    integer last;
    integer step;
    integer level;
    real    hold_ns;
    real    start_ns;

    arbrix_pa dut (
        .rfin_amp(rfin_amp), .rfin_phase(rfin_phase), .rfout_amp(rfout_amp), .rfout_phase(rfout_phase),
        .env(env), .ibias(ibias), .en(en), .test(test), .sel(sel), .clk(clk), .rst_n(rst_n), .atb(atb),
        .vpa33(vpa33), .vdd33(vdd33), .vdrv(vdrv), .vdd18(vdd18), .vss(vss)
    );

    // Run the 32 MHz reference clock
    initial clk = 1'b0;
    always #15.625 clk = ~clk;

    initial begin
        if (!$value$plusargs("first=%d", first)) first = 10;
        if (!$value$plusargs("last=%d", last)) last = 100;
        if (!$value$plusargs("step=%d", step)) step = 1;
        if (!$value$plusargs("hold=%f", hold_ns)) hold_ns = 100.0;
        if (!$value$plusargs("start=%f", start_ns)) start_ns = 2000.0;

        // Power up at the first level with the carrier on
        vpa33 = 3.3;
        vdd33 = 3.3;
        vdrv = 1.8;
        vdd18 = 1.8;
        vss = 0.0;
        ibias = 10e-6;
        rfin_amp = 0.632;
        rfin_phase = 0.0;
        env = 0.8 * first / 100.0;
        {en, test, sel} = 3'b000;
        rst_n = 1'b0;
        #7.3 rst_n = 1'b1;
        #12.1 en = 1'b1;
        #(start_ns);
        if (!dut.ready) $fatal(1, "model_levels: the amplifier is not ready after %0.1f ns", start_ns);

        // Step the envelope and read the output at the end of each level
        for (level = first; level <= last; level = level + step) begin
            env = 0.8 * level / 100.0;
            #(hold_ns);
            $display("level %0d %.6f %.6f %.9g %.6f", level, env, dut.vdde, rfout_amp, rfout_phase - rfin_phase);
        end
        $display("done");
        $finish;
    end

endmodule
