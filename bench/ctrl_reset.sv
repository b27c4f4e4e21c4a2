// Sequencer reset test

`timescale 1ns/1ps

module ctrl_reset;

    localparam real CLOCK_NS = 31.25;

    logic en;
    logic test;
    logic sel;
    logic clk;
    logic rst_n;
    logic carrier;
    logic en_bias, en_mod, en_ctrl, en_drv, drive, dummy, atb_vdde, atb_vg, ready;

    pa_ctrl dut (
        .en       (en),
        .test     (test),
        .sel      (sel),
        .clk      (clk),
        .rst_n    (rst_n),
        .carrier  (carrier),
        .en_bias  (en_bias),
        .en_mod   (en_mod),
        .en_ctrl  (en_ctrl),
        .en_drv   (en_drv),
        .drive    (drive),
        .dummy    (dummy),
        .atb_vdde (atb_vdde),
        .atb_vg   (atb_vg),
        .ready    (ready)
    );

    int checks = 0;
    int unknown = 0;

    // List every output that is not 0 or 1
    task automatic check_outputs(input string when);
        logic [8:0] outputs;
        string      names[9];
        int         i;
        names = '{"en_bias", "en_mod", "en_ctrl", "en_drv", "drive", "dummy", "atb_vdde", "atb_vg", "ready"};
        outputs = {en_bias, en_mod, en_ctrl, en_drv, drive, dummy, atb_vdde, atb_vg, ready};
        for (i = 0; i < 9; i++) begin
            checks++;
            if (outputs[8 - i] !== 1'b0 && outputs[8 - i] !== 1'b1) begin
                unknown++;
                $display("UNKNOWN %0.2f ns: %s is %b %s", $realtime, names[i], outputs[8 - i], when);
            end
        end
    endtask

    task automatic clock_cycles(input int cycles);
        repeat (cycles) begin
            #(CLOCK_NS / 2.0) clk = 1'b1;
            #(CLOCK_NS / 2.0) clk = 1'b0;
        end
    endtask

    initial begin
        int cycle;

        // Define every input with reset asserted
        // The pins are driven from 1 ns, so the falling reset edge comes after every process
        // has started and does not race them at time zero.
        $display("Case: reset held, clock stopped");
        #1.0;
        {en, test, sel, clk, carrier} = 5'b10000;
        rst_n = 1'b0;
        #20.0;
        check_outputs("in reset");

        $display("Case: reset held, clock running");
        for (cycle = 0; cycle < 4; cycle++) begin
            clock_cycles(1);
            check_outputs("in reset, clocked");
        end

        // Release reset and walk to the running state and through test mode
        $display("Case: sequence after reset");
        #7.3 rst_n = 1'b1;
        for (cycle = 0; cycle < 24; cycle++) begin
            clock_cycles(1);
            check_outputs("after reset");
        end
        #3.1 carrier = 1'b1;
        #20.0 check_outputs("with the carrier");
        #5.3 test = 1'b1;
        for (cycle = 0; cycle < 6; cycle++) begin
            clock_cycles(1);
            check_outputs("in test mode");
        end
        #2.9 test = 1'b0;
        clock_cycles(6);
        check_outputs("after test mode");

        // Clear by EN with the clock stopped
        $display("Case: EN low");
        #4.4 en = 1'b0;
        #20.0 check_outputs("with EN low");

        $display("ctrl_reset: %0d checks, %0d unknown outputs", checks, unknown);
        $finish;
    end

endmodule
