// ============================================================================
// haboc_seq_ref.sv
// Reference model of the sequencer slot table
// ============================================================================

module haboc_seq_ref (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_fast,
    input  logic [5:0] code,
    output logic       az,
    output logic       eq,
    output logic       cross_phase,
    output logic       tap,
    output logic       sample,
    output logic       ren,
    output logic       valid,
    output logic       fast,
    output logic [5:0] code_q
);

    localparam int SLOTS       = 16;
    localparam int FAST_CYCLES = 1;
    localparam int LP_CYCLES   = 10;
    localparam int IDLE_EDGES  = 3;
    localparam int SYNC_EDGES  = 2;

    // State seen by the testbench
    int         idle;           // edges since reset release, up to IDLE_EDGES
    int         position;       // clk edges since the decision started
    int         slot_cycles;    // clk edges per slot in the applied range
    int         slot;
    int         decisions;      // decisions started since time 0
    logic       boundary;       // the last edge started a decision
    logic [5:0] held_code;
    logic [SYNC_EDGES-1:0] range_history;  // [0] newest pin sample

    // Slot table
    // Columns: az (S5 to S8), eq, cross_phase (S9 S10), tap (S1), sample (S2),
    // ren, valid. A column that changes inside slot 12 holds its final value
    // for the whole slot, because the drivers' gate delays order those edges.
    function automatic logic [6:0] phases(input int number);
        case (number)
            0, 1, 2, 3, 4, 5, 6, 7, 8, 9:
                     phases = 7'b1_0_0_1_0_0_0;
            10:      phases = 7'b1_1_0_1_0_0_0;
            11:      phases = 7'b0_1_1_1_0_0_0;
            12:      phases = 7'b0_0_0_0_1_0_0;
            13, 14:  phases = 7'b0_0_1_0_1_1_0;
            15:      phases = 7'b0_0_1_0_1_1_1;
            default: phases = 7'bxxxxxxx;
        endcase
    endfunction

    function automatic int cycles_of(input logic fast_range);
        cycles_of = fast_range ? FAST_CYCLES : LP_CYCLES;
    endfunction

    // Edges from now until the next boundary edge
    function automatic int edges_to_boundary();
        if (idle < IDLE_EDGES)
            edges_to_boundary = IDLE_EDGES - idle;
        else
            edges_to_boundary = SLOTS * slot_cycles - position;
    endfunction

    task automatic start_decision(input logic applied_range, input logic [5:0] applied_code);
        position    = 0;
        fast        = applied_range;
        slot_cycles = cycles_of(applied_range);
        code_q      = applied_code;
        boundary    = 1'b1;
        decisions   = decisions + 1;
    endtask

    task automatic show_slot();
        slot = position / slot_cycles;
        {az, eq, cross_phase, tap, sample, ren, valid} = phases(slot);
    endtask

    initial decisions = 0;

    // Edge behaviour
    // Reset puts every output in its slot-0 state at once, with the low-power
    // range and code 0 applied. A decision starts at a boundary edge, where fast
    // and code_q change and nowhere else.
    always @(posedge clk or negedge rst_n) begin
        logic seen_range;

        if (!rst_n) begin
            idle          = 0;
            position      = 0;
            slot_cycles   = cycles_of(1'b0);
            fast          = 1'b0;
            code_q        = 6'd0;
            held_code     = 6'd0;
            range_history = '0;
            boundary      = 1'b0;
        end else begin
            boundary      = 1'b0;

            // A boundary applies the range pin as sampled two edges before it,
            // so a change first sampled at the boundary edge or at the edge
            // before waits for the next decision.
            seen_range    = range_history[SYNC_EDGES-1];
            range_history = {range_history[SYNC_EDGES-2:0], range_fast};

            // The third edge after release starts the first decision. No edge
            // has raised valid yet, so it applies the code pins directly.
            if (idle < IDLE_EDGES) begin
                idle = idle + 1;
                if (idle == IDLE_EDGES)
                    start_decision(seen_range, code);
            end else begin
                position = position + 1;
                if (position == SLOTS * slot_cycles)
                    start_decision(seen_range, held_code);
                else if (position == (SLOTS - 1) * slot_cycles)
                    held_code = code;       // the edge that raises valid
            end
        end
        show_slot();
    end

endmodule
