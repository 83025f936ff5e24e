// ==============================================================================
// sd_ctrl.sv          modulator reset, DAC select and output register
// ==============================================================================

module sd_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic q,
    input  logic p2d,
    output logic dac_hi,
    output logic dac_hi_b,
    output logic dac_lo,
    output logic dac_lo_b,
    output logic int_rst,
    output logic int_rst_b,
    output logic dout
);

    localparam int RESET_CYCLES = 16;

    // ---------------------------------------------------------------------------
    // Clock of the reset path
    // ---------------------------------------------------------------------------

    // The synchroniser and the counter hold still once the integrators are
    // released, so their clock is gated off then, which keeps their edges off
    // the supply while the loop converts. The enable is latched while clk is
    // low, so the gated clock only ever carries whole pulses.
    logic hold_enable;
    logic hold_clk;
    logic released;

    always_latch begin
        if (!clk) hold_enable = ~released;
    end

    assign hold_clk = clk & hold_enable;

    // ---------------------------------------------------------------------------
    // Reset synchroniser
    // ---------------------------------------------------------------------------

    logic [1:0] sync;
    logic       rst_sync_n;

    always_ff @(posedge hold_clk or negedge rst_n) begin
        if (!rst_n) sync <= '0;
        else        sync <= {sync[0], 1'b1};
    end

    assign rst_sync_n = sync[1];

    // ---------------------------------------------------------------------------
    // Integrator reset counter
    // ---------------------------------------------------------------------------

    // The count starts from the synchronised release and is cleared at once by
    // rst_n, so a short pulse or a late clock still gives the whole hold time
    // that the switched-capacitor CMFB of the second OTA needs to settle.
    logic [3:0] count;

    always_ff @(posedge hold_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            count    <= '0;
            released <= 1'b0;
        end else if (!released) begin
            count    <= count + 4'd1;
            released <= (count == 4'(RESET_CYCLES - 1));
        end
    end

    assign int_rst   = ~released;
    assign int_rst_b = released;

    // ---------------------------------------------------------------------------
    // DAC select
    // ---------------------------------------------------------------------------

    // q is held by the comparator latch from p1 rising, so it is stable
    // through the whole of p2d.
    assign dac_hi   = p2d & q;
    assign dac_lo   = p2d & ~q;
    assign dac_hi_b = ~dac_hi;
    assign dac_lo_b = ~dac_lo;

    // ---------------------------------------------------------------------------
    // Output register
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) dout <= 1'b0;
        else             dout <= q;
    end

endmodule
