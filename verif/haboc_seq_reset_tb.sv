// ============================================================================
// haboc_seq_reset_tb.sv
// Unknown sequencer outputs after reset release
// ============================================================================

`timescale 1ps / 1ps

module haboc_seq_reset_tb;

    localparam int PERIOD  = 6250;      // 160 MHz
    localparam int WATCHED = 400;       // cycles checked after each release, over two low-power decisions

    logic       clk = 1'b0;
    logic       running = 1'b0;
    logic       rst_n;                  // undriven until the first reset, as at power-up
    logic       range_fast = 1'b0;
    logic [5:0] code = 6'd0;

    logic       az, eq, cross_phase, tap, sample, ren, valid, fast;
    logic [5:0] code_q;

    always #(PERIOD / 2) if (running) clk = ~clk;

    haboc_seq dut (
        .clk(clk), .rst_n(rst_n), .range_fast(range_fast), .code(code),
        .az(az), .eq(eq), .cross_phase(cross_phase), .tap(tap), .sample(sample),
        .ren(ren), .valid(valid), .fast(fast), .code_q(code_q)
    );

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    int unknown = 0;
    int checks = 0;
    int releases = 0;

    // One-bit outputs come zero-extended, so only their own bit can be unknown.
    task automatic look(input string name, input logic [5:0] value);
        checks = checks + 1;
        if ($isunknown(value)) begin
            if (unknown < 20)
                $display("unknown at %0t ps after release %0d: %s = %b", $time, releases, name, value);
            unknown = unknown + 1;
        end
    endtask

    task automatic look_all();
        look("az",          {5'd0, az});
        look("eq",          {5'd0, eq});
        look("cross_phase", {5'd0, cross_phase});
        look("tap",         {5'd0, tap});
        look("sample",      {5'd0, sample});
        look("ren",         {5'd0, ren});
        look("valid",       {5'd0, valid});
        look("fast",        {5'd0, fast});
        look("code_q",      code_q);
    endtask

    // Releases rst_n, then looks at every output just after the release and
    // after both clock edges of the watched cycles.
    task automatic release_and_watch(input int code_step);
        rst_n = 1'b1;
        releases = releases + 1;
        #1 look_all();
        repeat (WATCHED) begin
            @(posedge clk);
            #1 look_all();
            @(negedge clk);
            #1 look_all();
            code = code + 6'(code_step);
        end
    endtask

    // Waits for a number of rising edges and returns the given time after the last.
    task automatic edges_then(input int edges, input int after);
        repeat (edges) @(posedge clk);
        #(after);
    endtask

    // ------------------------------------------------------------------------
    // Reset cases
    // ------------------------------------------------------------------------

    initial begin
        // Power-up with the clock stopped: only the asynchronous reset acts.
        code = 6'd5;
        #1 rst_n = 1'b0;
        #(10 * PERIOD) running = 1'b1;
        edges_then(3, PERIOD / 2);
        release_and_watch(1);

        // Fast range, mid-decision (slot 7), held over two edges, released 1 ps before an edge
        range_fast = 1'b1;
        edges_then(3 + 16 * 4 + 7, 2000);
        rst_n = 1'b0;
        edges_then(2, PERIOD - 1);
        release_and_watch(3);

        // Low-power range, slot 5 mid-prescale, released before the next edge
        range_fast = 1'b0;
        edges_then(3 + 160 * 2 + 57, 1500);
        rst_n = 1'b0;
        #2000 release_and_watch(5);

        // Low-power range, asserted and released 1 ps after an edge
        edges_then(3 + 160 + 123, 1);
        rst_n = 1'b0;
        edges_then(5, 1);
        release_and_watch(7);

        // Range changed while the reset is held, released mid-cycle
        range_fast = 1'b1;
        edges_then(40, 3000);
        rst_n = 1'b0;
        edges_then(1, 500);
        range_fast = 1'b0;
        edges_then(2, PERIOD / 2);
        release_and_watch(11);

        // Asserted again during the idle edges after a release
        range_fast = 1'b1;
        rst_n = 1'b0;
        edges_then(2, PERIOD / 2);
        rst_n = 1'b1;
        releases = releases + 1;
        #1 look_all();
        edges_then(1, PERIOD / 2);
        look_all();
        rst_n = 1'b0;
        edges_then(1, PERIOD / 2);
        release_and_watch(13);

        $display("releases = %0d", releases);
        $display("unknown_outputs = %0d", unknown);
        $display("reset_checks = %0d", checks);
        $finish;
    end

endmodule
