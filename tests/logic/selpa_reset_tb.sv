// Reset test of the SELPA logic: every output must be known from power-down on.
`timescale 1ns / 1ps

module selpa_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int PD_CLOCKS = 5;
    localparam int WAKE_LIMIT = 40;          // periods allowed for valid to rise

    logic clk = 0;
    logic pd = 0;
    real vin = 0.1;
    logic [5:0] d;
    logic valid;

    selpa_model model (.clk(clk), .pd(pd), .vin(vin), .d(d), .valid(valid));

    int unknowns = 0;

    task automatic look(input string when);
        int found;
        found = 0;
        foreach (d[bit_index])
            if ($isunknown(d[bit_index])) found++;
        if ($isunknown(valid)) found++;
        if (found > 0)
            $display("UNKNOWN at %0.3f ns, %s: d = %b, valid = %b", $realtime, when, d, valid);
        unknowns += found;
    endtask

    task automatic clock_period();
        #(PERIOD / 2) clk = 1;
        #(PERIOD / 2) clk = 0;
    endtask

    initial begin
        int periods;

        // No register has a value yet, and the clock is stopped low.
        #10;
        if (!$isunknown({d, valid}))
            $display("note: d and valid were known before pd rose");

        // PD WITH THE CLOCK STOPPED
        pd = 1;
        #1 look("pd raised, clock stopped");
        #(2 * PERIOD) look("pd high, clock stopped");

        // CLOCKS IN PD
        repeat (PD_CLOCKS) clock_period();
        look("clocks with pd high");

        // RELEASE
        #(PERIOD / 4) pd = 0;
        #1 look("pd released");
        periods = 0;
        while (valid !== 1 && periods < WAKE_LIMIT) begin
            clock_period();
            look("after the release, before valid");
            periods++;
        end
        if (valid !== 1)
            $display("note: valid did not rise within %0d periods", WAKE_LIMIT);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
