// ============================================================================
// haboc_seq_tb.sv
// Self-checking sequencer testbench against the slot-table model
// ============================================================================

`timescale 1ps / 1ps

module haboc_seq_tb;

    localparam int PERIOD    = 6250;    // 160 MHz
    localparam int CHECK_AT   = 1000;   // after the rising edge
    localparam int CHECK_LATE = 6000;   // before the next rising edge
    localparam int DRIVE_AT   = 2000;
    localparam int LATEST     = 5500;   // last input change before the next edge
    localparam int SWEEP_MAX  = 12;     // farthest directed range change, in edges
    localparam int REPORTED   = 20;

    // ------------------------------------------------------------------------
    // Clock, stimulus and the two designs
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range_fast = 1'b0;
    logic [5:0] code = 6'd0;

    logic       az, eq, cross_phase, tap, sample, ren, valid, fast;
    logic [5:0] code_q;
    logic       ref_az, ref_eq, ref_cross_phase, ref_tap, ref_sample, ref_ren, ref_valid, ref_fast;
    logic [5:0] ref_code_q;

    always #(PERIOD / 2) clk = ~clk;

    haboc_seq dut (
        .clk(clk), .rst_n(rst_n), .range_fast(range_fast), .code(code),
        .az(az), .eq(eq), .cross_phase(cross_phase), .tap(tap), .sample(sample),
        .ren(ren), .valid(valid), .fast(fast), .code_q(code_q)
    );

    haboc_seq_ref model (
        .clk(clk), .rst_n(rst_n), .range_fast(range_fast), .code(code),
        .az(ref_az), .eq(ref_eq), .cross_phase(ref_cross_phase), .tap(ref_tap),
        .sample(ref_sample), .ren(ref_ren), .valid(ref_valid), .fast(ref_fast),
        .code_q(ref_code_q)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    integer seed;
    integer first_seed;
    logic   checking = 1'b0;
    int     decisions_wanted;
    int     failures = 0;
    int     checks = 0;
    int     reported = 0;

    task automatic compare(input string name, input logic [5:0] got, input logic [5:0] want);
        checks = checks + 1;
        if (got !== want || $isunknown(got)) begin
            failures = failures + 1;
            if (reported < REPORTED)
                $display("mismatch at %0t ps: %s = %0d, model %0d (slot %0d, %s range, idle %0d)",
                         $time, name, got, want, model.slot, model.fast ? "fast" : "low-power",
                         model.idle);
            reported = reported + 1;
        end
    endtask

    task automatic check_outputs();
        compare("az",          {5'd0, az},          {5'd0, ref_az});
        compare("eq",          {5'd0, eq},          {5'd0, ref_eq});
        compare("cross_phase", {5'd0, cross_phase}, {5'd0, ref_cross_phase});
        compare("tap",         {5'd0, tap},         {5'd0, ref_tap});
        compare("sample",      {5'd0, sample},      {5'd0, ref_sample});
        compare("ren",         {5'd0, ren},         {5'd0, ref_ren});
        compare("valid",       {5'd0, valid},       {5'd0, ref_valid});
        compare("fast",        {5'd0, fast},        {5'd0, ref_fast});
        compare("code_q",      code_q,              ref_code_q);
    endtask

    // Every output is also checked just before each rising edge, after the
    // falling edge and the last input change of the cycle.
    always @(posedge clk) begin
        #(CHECK_LATE);
        if (checking)
            check_outputs();
    end

    // Coverage
    int decisions_fast = 0, decisions_lp = 0;
    int switched_to_fast = 0, switched_to_lp = 0;
    int resets_fast = 0, resets_lp = 0, resets_idle = 0, reset_pulses = 0;
    int window_hits [2][1:3];           // [new pin level][edges to the boundary]
    int code_after_capture = 0, code_before_capture = 0;
    logic previous_fast = 1'b0;
    logic have_previous = 1'b0;

    task automatic require(input string what, input int count);
        checks = checks + 1;
        if (count == 0) begin
            failures = failures + 1;
            $display("coverage: no %s", what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    int cycles = 0;
    int sweep = 0;
    int sweep_wait = 0;
    int cycle_limit;
    logic mixed;

    // Waits for the next rising edge, checks every output and counts the
    // decision that the edge may have started. Returns at DRIVE_AT.
    task automatic next_edge();
        @(posedge clk);
        cycles = cycles + 1;
        #(CHECK_AT) check_outputs();

        if (model.boundary) begin
            if (model.fast)
                decisions_fast = decisions_fast + 1;
            else
                decisions_lp = decisions_lp + 1;
            if (have_previous && model.fast != previous_fast) begin
                if (model.fast)
                    switched_to_fast = switched_to_fast + 1;
                else
                    switched_to_lp = switched_to_lp + 1;
            end
            previous_fast = model.fast;
            have_previous = 1'b1;
            if (sweep_wait > 0)
                sweep_wait = sweep_wait - 1;
        end
        #(DRIVE_AT - CHECK_AT);
    endtask

    function automatic int below(input int limit);
        below = $unsigned($random(seed)) % limit;
    endfunction

    task automatic set_range(input logic level);
        int edges;
        if (level != range_fast) begin
            edges = model.edges_to_boundary();
            if (edges >= 1 && edges <= 3)
                window_hits[level][edges] = window_hits[level][edges] + 1;
            range_fast = level;
        end
    endtask

    task automatic change_code();
        int to_capture;
        code = 6'(below(64));
        if (model.idle == 3) begin
            to_capture = 15 * model.slot_cycles - model.position;
            if (to_capture == 1)
                code_before_capture = code_before_capture + 1;
            if (model.position == 15 * model.slot_cycles)
                code_after_capture = code_after_capture + 1;
        end
    endtask

    // Asserts rst_n at a random time inside this cycle and holds it for zero to
    // three rising edges; a hold of zero releases it before the next edge.
    task automatic pulse_reset();
        int hold;
        int at;

        hold = below(4);
        at = below(LATEST - DRIVE_AT - 1200);
        #(at);
        if (model.idle < 3)
            resets_idle = resets_idle + 1;
        else if (model.fast)
            resets_fast = resets_fast + 1;
        else
            resets_lp = resets_lp + 1;
        rst_n = 1'b0;
        have_previous = 1'b0;
        #100 check_outputs();

        if (hold == 0) begin
            reset_pulses = reset_pulses + 1;
            #(below(1000) + 100);
        end else begin
            repeat (hold) begin
                next_edge();
                if (below(2) == 0)
                    set_range(!range_fast);
            end
            #(below(LATEST - DRIVE_AT));
        end
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        first_seed = seed;
        if (!$value$plusargs("decisions=%d", decisions_wanted))
            decisions_wanted = 1000;
        cycle_limit = 400 * decisions_wanted;
        foreach (window_hits[level, edges])
            window_hits[level][edges] = 0;

        // power-up reset
        repeat (2) @(posedge clk);
        #(DRIVE_AT) rst_n = 1'b1;
        checking = 1'b1;

        while (model.decisions < decisions_wanted && cycles < cycle_limit) begin
            next_edge();
            if (below(2) == 0)
                change_code();

            // A directed sweep comes first: a range change at 1 to SWEEP_MAX
            // edges before a boundary, each distance in both directions and
            // followed by two decisions. Range changes, one-cycle range pulses
            // and resets then come at random.
            mixed = model.decisions >= decisions_wanted / 2 || sweep >= 2 * SWEEP_MAX;
            if (!mixed) begin
                if (sweep_wait == 0 && model.idle == 3 && model.edges_to_boundary() == sweep / 2 + 1) begin
                    set_range(!range_fast);
                    sweep = sweep + 1;
                    sweep_wait = 2;
                end
            end else begin
                if (below(200) == 0) begin
                    set_range(!range_fast);
                end else if (below(1000) == 0) begin
                    set_range(!range_fast);
                    next_edge();
                    set_range(!range_fast);
                end
                if (below(model.idle < 3 ? 16 : 400) == 0)
                    pulse_reset();
            end
        end

        // Bench health
        checking = 1'b0;
        checks = checks + 1;
        if (cycles >= cycle_limit) begin
            failures = failures + 1;
            $display("bench: %0d decisions not reached in %0d cycles", decisions_wanted, cycles);
        end
        require("decision in the fast range", decisions_fast);
        require("decision in the low-power range", decisions_lp);
        require("change to the fast range", switched_to_fast);
        require("change to the low-power range", switched_to_lp);
        for (int level = 0; level < 2; level++)
            for (int edges = 1; edges <= 3; edges++)
                require($sformatf("change to range %0d at %0d edges before a boundary", level, edges),
                        window_hits[level][edges]);
        require("code change one edge before capture", code_before_capture);
        require("code change just after capture", code_after_capture);
        require("reset in the fast range", resets_fast);
        require("reset in the low-power range", resets_lp);
        require("reset during the idle edges", resets_idle);
        require("reset released before the next edge", reset_pulses);

        $display("decisions: %0d fast, %0d low-power, %0d cycles, seed %0d",
                 decisions_fast, decisions_lp, cycles, first_seed);
        $display("range changes applied: %0d to fast, %0d to low-power",
                 switched_to_fast, switched_to_lp);
        $display("resets: %0d fast, %0d low-power, %0d idle, %0d short",
                 resets_fast, resets_lp, resets_idle, reset_pulses);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
