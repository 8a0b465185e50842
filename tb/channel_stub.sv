// ------------------------------------------------------------------------------
// channel_stub.sv  behavioural channel around the wake-up sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module channel_stub #(
    parameter real BIAS_SETTLE_NS  = 1900.0,   // reference within 0.1% (first cut: 2 us)
    parameter real CHAIN_SETTLE_NS = 37900.0   // baseline within 2 mV after SRST opens
) (
    input  logic pd,
    input  logic srst,
    output logic bias_good,
    output logic chain_good
);

    realtime powered_at;
    realtime opened_at;

    initial begin
        powered_at = 0.0;
        opened_at  = 0.0;
        bias_good  = 1'b0;
        chain_good = 1'b0;
    end

    // ---------------------------------------------------------------------------
    // Reference state
    // ---------------------------------------------------------------------------
    always @(pd)
        if (pd === 1'b0) powered_at = $realtime;

    always @(negedge srst)
        opened_at = $realtime;

    always #10 begin
        bias_good  = (pd === 1'b0) && ($realtime - powered_at >= BIAS_SETTLE_NS);
        chain_good = bias_good && (srst === 1'b0) && ($realtime - opened_at >= CHAIN_SETTLE_NS);
    end

endmodule
