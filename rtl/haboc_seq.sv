// ============================================================================
// haboc_seq.sv
// Sixteen-slot decision sequencer with range prescaler
// ============================================================================

module haboc_seq (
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

    localparam logic [3:0] LAST_SLOT = 4'd15;
    localparam logic [3:0] LAST_DIV  = 4'd9;

    logic [3:0] slot;
    logic [3:0] prescale;
    logic [1:0] settle;
    logic       range_meta;
    logic       range_sync;
    logic [5:0] code_next;

    // Slot advance
    // The low-power range holds each slot for ten clk cycles. The applied
    // range (fast) changes only at slot 0, so the new range also sets the
    // prescale of the decision that it starts.
    logic       advance;
    logic [3:0] slot_next;

    assign advance   = (settle == 2'd3) && (fast || prescale == LAST_DIV);
    assign slot_next = slot + 4'd1;

    // Phase table
    // Order: az, eq, cross_phase, tap, sample, ren, valid
    localparam logic [6:0] PHASE_SLOT0 = 7'b1001000;

    logic [6:0] phase_next;

    assign phase_next = {
        slot_next <= 4'd10,
        slot_next == 4'd10 || slot_next == 4'd11,
        slot_next == 4'd11 || slot_next >= 4'd13,
        slot_next <= 4'd11,
        slot_next >= 4'd12,
        slot_next >= 4'd13,
        slot_next == LAST_SLOT
    };

    // Range synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_meta <= 1'b0;
            range_sync <= 1'b0;
        end else begin
            range_meta <= range_fast;
            range_sync <= range_meta;
        end
    end

    // Slot counter and registered phases
    // After reset the sequencer idles in slot 0 for three clk cycles, so that
    // the synchroniser holds the range pin, and then restarts slot 0 as at any
    // decision boundary (fast and code_q loaded, prescaler cleared).
    //
    // Code timing: code is captured at the clk edge that starts slot 15 (the
    // edge that asserts valid) and applied on code_q at the start of slot 0.
    // A code written before valid rises is therefore used by the next decision.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot      <= 4'd0;
            prescale  <= 4'd0;
            settle    <= 2'd0;
            fast      <= 1'b0;
            code_next <= 6'd0;
            code_q    <= 6'd0;
            {az, eq, cross_phase, tap, sample, ren, valid} <= PHASE_SLOT0;
        end else if (settle != 2'd3) begin
            settle <= settle + 2'd1;
            if (settle == 2'd2) begin
                fast   <= range_sync;
                code_q <= code;
            end
        end else if (advance) begin
            slot     <= slot_next;
            prescale <= 4'd0;
            {az, eq, cross_phase, tap, sample, ren, valid} <= phase_next;
            if (slot_next == LAST_SLOT)
                code_next <= code;
            if (slot == LAST_SLOT) begin
                fast   <= range_sync;
                code_q <= code_next;
            end
        end else begin
            prescale <= prescale + 4'd1;
        end
    end

endmodule
