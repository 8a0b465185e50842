// ------------------------------------------------------------------------------
// wake_sequencer.sv  power-pulsing wake-up sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module wake_sequencer #(
    parameter int unsigned RELEASE_COUNT = 16,   // SRST opens 20 edges (2 us) after PD falls
    parameter int unsigned READY_COUNT   = 396   // READY rises 400 edges (40 us) after PD falls
) (
    input  logic clk,
    input  logic pd,
    output logic srst,
    output logic ready
);

    typedef enum logic [1:0] {
        OFF    = 2'b00,
        BIAS   = 2'b01,
        SETTLE = 2'b11,
        DONE   = 2'b10
    } state_t;

    state_t      state;
    logic [1:0]  wake_sync;
    logic [8:0]  count;
    logic        released;
    logic        ready_q;
    logic        gate_enable;
    logic        gated_clk;

    // ---------------------------------------------------------------------------
    // Clock gate
    // ---------------------------------------------------------------------------
    // The clock runs in OFF only while PD is low, so that the synchroniser sees
    // the release, and never in DONE. PD removes the enable without a clock edge.
    assign gate_enable = ~pd & (state != DONE);

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (gate_enable)
    );

    // ---------------------------------------------------------------------------
    // PD release synchroniser
    // ---------------------------------------------------------------------------
    always_ff @(posedge gated_clk or posedge pd)
        if (pd) wake_sync <= 2'b00;
        else    wake_sync <= {wake_sync[0], 1'b1};

    // ---------------------------------------------------------------------------
    // State and counter
    // ---------------------------------------------------------------------------
    // PD's release reaches these flops unsynchronised. That is safe because each
    // one's D equals its cleared value until wake_sync[1] rises two edges later.
    // The count starts on the third edge after PD falls.
    always_ff @(posedge gated_clk or posedge pd)
        if (pd) begin
            state    <= OFF;
            count    <= '0;
            released <= 1'b0;
            ready_q  <= 1'b0;
        end else begin
            case (state)
                OFF:
                    if (wake_sync[1]) begin
                        state <= BIAS;
                        count <= '0;
                    end
                BIAS: begin
                    count <= count + 1'b1;
                    if (count == RELEASE_COUNT[8:0]) begin
                        state    <= SETTLE;
                        released <= 1'b1;
                    end
                end
                SETTLE: begin
                    count <= count + 1'b1;
                    if (count == READY_COUNT[8:0]) begin
                        state   <= DONE;
                        ready_q <= 1'b1;
                    end
                end
                default: ;
            endcase
        end

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------
    assign srst  = ~released;
    assign ready = ready_q;

endmodule
