// ------------------------------------------------------------------------------
// wake_sequencer_tb.sv  self-checking testbench of the sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module wake_sequencer_tb;

    localparam real HALF_PERIOD_NS = 50.0;
    localparam int  RELEASE_EDGE   = 20;
    localparam int  READY_EDGE     = 400;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic pd;
    logic srst, ready;
    logic bias_good, chain_good;

    int failures = 0;
    int checks = 0;
    int unknown_srst = 0;
    int unknown_ready = 0;
    int edges_since_fall = 0;
    int releases = 0;
    int readies = 0;
    realtime rise_time = 0.0;
    bit reset_done = 1'b0;

    wake_sequencer dut (.clk(clk), .pd(pd), .srst(srst), .ready(ready));
    channel_stub channel (.pd(pd), .srst(srst), .bias_good(bias_good), .chain_good(chain_good));

    // ---------------------------------------------------------------------------
    // Clock, 10 MHz, stoppable
    // ---------------------------------------------------------------------------
    always begin
        #(HALF_PERIOD_NS);
        if (clock_on) clk = ~clk;
    end

    always @(posedge clk)
        if (pd === 1'b0) edges_since_fall++;

    always @(negedge pd) edges_since_fall = 0;
    always @(posedge pd) rise_time = $realtime;

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s (pd=%b srst=%b ready=%b edges=%0d)", $realtime, what, pd, srst, ready,
                     edges_since_fall);
        end
    endtask

    always @(posedge pd) begin
        #50;
        check(srst === 1'b1 && ready === 1'b0, "SRST high and READY low within 50 ns of PD rising");
    end

    always @(negedge srst)
        if (reset_done) begin
            releases++;
            check(pd === 1'b0, "SRST opens only with PD low");
            check(edges_since_fall >= RELEASE_EDGE - 1 && edges_since_fall <= RELEASE_EDGE + 1,
                  $sformatf("SRST opens on edge %0d after PD falls", RELEASE_EDGE));
            check(bias_good === 1'b1, "SRST opens only once the reference has settled");
        end

    always @(posedge srst)
        if (reset_done) check(pd !== 1'b0, "SRST closes only on PD");

    always @(posedge ready)
        if (reset_done) begin
            readies++;
            check(pd === 1'b0 && srst === 1'b0, "READY rises with PD low and SRST open");
            check(edges_since_fall >= READY_EDGE - 1 && edges_since_fall <= READY_EDGE + 1,
                  $sformatf("READY rises on edge %0d after PD falls", READY_EDGE));
            check(chain_good === 1'b1, "READY rises only once the channel has settled");
        end

    always @(negedge ready)
        if (reset_done) check(pd !== 1'b0, "READY falls only on PD");

    // No clock reaches the flops in power-down or once READY
    always @(posedge dut.gated_clk)
        if (reset_done && (pd === 1'b1 || ready === 1'b1)) begin
            failures++;
            $display("FAIL at %0.1f ns: gated clock runs with PD high or READY", $realtime);
        end

    always #10
        if (pd === 1'b1 && $realtime - rise_time > 50.0)
            if (srst !== 1'b1 || ready !== 1'b0) begin
                failures++;
                $display("FAIL at %0.1f ns: outputs not held while PD is high", $realtime);
            end

    // Unknown outputs after the first reset, each output counted once
    always #10
        if (reset_done) begin
            if ($isunknown(srst) && unknown_srst == 0) begin
                unknown_srst = 1;
                $display("FAIL at %0.1f ns: SRST unknown after reset", $realtime);
            end
            if ($isunknown(ready) && unknown_ready == 0) begin
                unknown_ready = 1;
                $display("FAIL at %0.1f ns: READY unknown after reset", $realtime);
            end
        end

    // ---------------------------------------------------------------------------
    // Sequences
    // ---------------------------------------------------------------------------
    task automatic wake_and_check(input realtime wait_ns);
        int before_releases, before_readies;
        before_releases = releases;
        before_readies  = readies;
        #(wait_ns);
        check(ready === 1'b1 && srst === 1'b0, "channel READY after a full wake-up");
        check(releases == before_releases + 1 && readies == before_readies + 1,
              "exactly one SRST release and one READY per wake-up");
    endtask

    task automatic pd_pulse(input realtime width_ns);
        pd = 1'b1;
        #(width_ns);
        pd = 1'b0;
    endtask

    // A PD pulse at a time after PD last fell, then a complete wake-up from the pulse
    task automatic pulse_in_state(input realtime after_ns, input realtime width_ns, input string state);
        pd = 1'b1;
        #3000.0;
        pd = 1'b0;
        #(after_ns);
        pulse_at(width_ns, state);
    endtask

    task automatic pulse_at(input realtime width_ns, input string state);
        int before_releases, before_readies;
        pd_pulse(width_ns);
        before_releases = releases;
        before_readies  = readies;
        #(41000.0);
        check(ready === 1'b1 && srst === 1'b0, $sformatf("READY after a %0.0f ns PD pulse in %s", width_ns, state));
        check(releases == before_releases + 1 && readies == before_readies + 1,
              $sformatf("one release after a %0.0f ns PD pulse in %s", width_ns, state));
    endtask

    realtime widths[3] = '{5.0, 30.0, 150.0};

    initial begin
        // Reset test: every flop and PD start unknown, PD high must clear them
        #1.0;
        pd = 1'b1;
        #200.0;
        reset_done = 1'b1;
        check(srst === 1'b1 && ready === 1'b0, "outputs known and cleared by PD");

        // Three PD cycles at different clock phases
        foreach (widths[index]) begin
            #(1017.0 + 31.0 * index);
            pd = 1'b0;
            wake_and_check(41000.0);
            pd = 1'b1;
            #(2000.0 + 7.0 * index);
        end

        // PD pulses of 5, 30 and 150 ns in every state
        foreach (widths[index]) begin
            pulse_in_state(130.0, widths[index], "OFF");
            pulse_in_state(1000.0, widths[index], "BIAS");
            pulse_in_state(10000.0, widths[index], "SETTLE");
            pulse_in_state(45000.0, widths[index], "READY");
        end

        // Clock stopped in BIAS: SRST must wait for the clock
        pd = 1'b1;
        #3000.0;
        pd = 1'b0;
        #1000.0;
        clock_on = 1'b0;
        #5000.0;
        check(srst === 1'b1, "SRST held while the clock is stopped in BIAS");
        clock_on = 1'b1;
        #8000.0;
        clock_on = 1'b0;
        #20000.0;
        check(ready === 1'b0, "READY not raised while the clock is stopped in SETTLE");
        clock_on = 1'b1;
        #35000.0;
        check(ready === 1'b1, "READY after the clock restarts");

        // Clock stopped in READY, then a PD pulse and a wake-up with no clock
        clock_on = 1'b0;
        #1000.0;
        pd_pulse(30.0);
        #5000.0;
        check(srst === 1'b1 && ready === 1'b0, "PD pulse acts with the clock stopped");
        clock_on = 1'b1;
        #41000.0;
        check(ready === 1'b1 && srst === 1'b0, "wake-up completes once the clock restarts");

        // PD falls while the clock is stopped
        pd = 1'b1;
        clock_on = 1'b0;
        #3000.0;
        pd = 1'b0;
        #3000.0;
        check(srst === 1'b1, "SRST held until the clock runs");
        clock_on = 1'b1;
        #41000.0;
        check(ready === 1'b1, "READY after a wake-up begun with the clock stopped");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_srst + unknown_ready);
        $finish;
    end

endmodule
