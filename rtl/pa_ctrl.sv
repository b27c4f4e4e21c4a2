// Arbrix power amplifier sequencer

`timescale 1ns/1ps

module pa_ctrl #(
    parameter int BIAS_CYCLES   = 4,
    parameter int SETTLE_CYCLES = 10
) (
    input  logic en,
    input  logic test,
    input  logic sel,
    input  logic clk,
    input  logic rst_n,
    input  logic carrier,
    output logic en_bias,
    output logic en_mod,
    output logic en_ctrl,
    output logic en_drv,
    output logic drive,
    output logic dummy,
    output logic atb_vdde,
    output logic atb_vg,
    output logic ready
);

    typedef enum logic [2:0] {
        OFF,
        BIAS,
        SETTLE,
        DRIVE,
        RUN,
        TEST_ENTRY,
        TEST,
        TEST_EXIT
    } state_t;

    state_t     state;
    state_t     next;
    logic [$clog2(BIAS_CYCLES + SETTLE_CYCLES) - 1:0] count;
    logic [1:0] en_sync;
    logic [1:0] test_sync;
    logic [1:0] sel_sync;
    logic       clear_n;
    logic       en_on;
    logic       test_on;
    logic       sel_vg;
    logic       bias_next;
    logic       supply_next;
    logic       ctrl_next;
    logic       drive_next;
    logic       dummy_next;
    logic       ready_next;
    logic       dummy_on;

    // Clear every flop while EN or RST_N is low, so a stopped clock cannot leave
    // the amplifier biased. Only the rising edges pass the synchronisers.
    assign clear_n = en & rst_n;

    // Synchronise the pins
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_sync   <= '0;
            test_sync <= '0;
            sel_sync  <= '0;
        end else begin
            en_sync   <= {en_sync[0], 1'b1};
            test_sync <= {test_sync[0], test};
            sel_sync  <= {sel_sync[0], sel};
        end
    end

    assign en_on   = en_sync[1];
    assign test_on = test_sync[1];
    assign sel_vg  = sel_sync[1];

    // Choose the next step
    always_comb begin
        next = state;
        case (state)
            OFF:        if (en_on) next = BIAS;
            BIAS:       if (count == BIAS_CYCLES - 1) next = SETTLE;
            SETTLE:     if (count == SETTLE_CYCLES - 1) begin
                            if (test_on) next = TEST;
                            else         next = DRIVE;
                        end
            DRIVE:      next = RUN;
            RUN:        if (test_on) next = TEST_ENTRY;
            TEST_ENTRY: next = TEST;
            TEST:       if (!test_on) next = TEST_EXIT;
            TEST_EXIT:  next = RUN;
            default:    next = OFF;
        endcase
    end

    // Advance the state and the wait counter
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            state <= OFF;
            count <= '0;
        end else begin
            state <= next;
            count <= (next == state && (state == BIAS || state == SETTLE)) ? count + 1'b1 : '0;
        end
    end

    // Decode the enables of the next step
    // The dummy load and the drive change on the same clock at test entry and exit,
    // because the supply loop cannot follow a load that is doubled or missing for a clock.
    always_comb begin
        {bias_next, supply_next, drive_next, dummy_next, ready_next} = '0;
        case (next)
            BIAS:       bias_next = 1'b1;
            SETTLE:     {bias_next, supply_next, dummy_next} = '1;
            DRIVE:      {bias_next, supply_next, drive_next} = '1;
            RUN:        {bias_next, supply_next, drive_next, ready_next} = '1;
            TEST_ENTRY: {bias_next, supply_next, drive_next, ready_next} = '1;
            TEST:       {bias_next, supply_next, dummy_next, ready_next} = '1;
            TEST_EXIT:  {bias_next, supply_next, drive_next, ready_next} = '1;
            default:    ;
        endcase
    end

    // Enable the control circuit halfway through the settling wait
    // Until then the cascode gate stays parked on VDDE, so the overshoot of VDDE at
    // enable cannot lift the switch node.
    assign ctrl_next = supply_next && !(next == SETTLE && count < SETTLE_CYCLES / 2);

    // Register the outputs
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_bias  <= 1'b0;
            en_mod   <= 1'b0;
            en_ctrl  <= 1'b0;
            en_drv   <= 1'b0;
            dummy_on <= 1'b0;
            atb_vdde <= 1'b0;
            atb_vg   <= 1'b0;
            ready    <= 1'b0;
        end else begin
            en_bias  <= bias_next;
            en_mod   <= supply_next;
            en_ctrl  <= ctrl_next;
            en_drv   <= drive_next;
            dummy_on <= dummy_next;
            ready    <= ready_next;

            // Switch the test bus break-before-make, one clock open between sources
            atb_vdde <= next == TEST && !sel_vg && !atb_vg;
            atb_vg   <= next == TEST && sel_vg && !atb_vdde;
        end
    end

    // Gate the drive and hold the dummy load while the carrier is missing
    // These paths bypass the clock, because a stage that loses its carrier sheds
    // its load within a few nanoseconds and the supply loop must see the dummy at once.
    assign drive = en_drv && carrier;
    assign dummy = dummy_on || (en_mod && !carrier);

endmodule
