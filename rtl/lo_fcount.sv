// Frequency counter for the divided VCO clock. A start request in the reference domain opens a
// gate of 4, 16, 64 or 256 reference cycles, which crosses into the divided-clock domain through a
// two-flop synchroniser and enables a saturating 16-bit counter there. When the gate closes the
// divided domain freezes its count and returns an acknowledge through a second two-flop
// synchroniser; the reference domain then copies the count into its own register and raises done.
// An acknowledge counts only once it has been seen low since the gate opened, and a missing one
// times out after 64 reference cycles with a count of 0.
`timescale 1ns / 1ps

module lo_fcount (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        cnt_start,
    input  logic [1:0]  gate_sel,
    input  logic        div_clk,
    output logic [15:0] count,
    output logic        cnt_done
);

    localparam logic [7:0] TIMEOUT_LAST = 8'd63;   // 64 reference cycles

    typedef enum logic [1:0] {IDLE, GATE, WAIT, DONE} state_t;

    // reset release, one synchroniser a domain
    logic ref_reset_meta, ref_reset_n;
    logic div_reset_meta, div_reset_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) {ref_reset_n, ref_reset_meta} <= 2'b00;
        else        {ref_reset_n, ref_reset_meta} <= {ref_reset_meta, 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) {div_reset_n, div_reset_meta} <= 2'b00;
        else        {div_reset_n, div_reset_meta} <= {div_reset_meta, 1'b1};

    // reference domain
    state_t      state;
    logic [7:0]  timer;
    logic        gate;
    logic        ack_seen_low;
    logic [2:0]  start_sync;
    logic        ack_meta, ack_ref;
    logic        frozen_ack;
    logic [15:0] div_count;
    logic [7:0]  gate_last;

    always_comb
        case (gate_sel)
            2'd0:    gate_last = 8'd3;
            2'd1:    gate_last = 8'd15;
            2'd2:    gate_last = 8'd63;
            default: gate_last = 8'd255;
        endcase

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) {ack_ref, ack_meta} <= 2'b00;
        else              {ack_ref, ack_meta} <= {ack_meta, frozen_ack};

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) start_sync <= 3'b000;
        else              start_sync <= {start_sync[1:0], cnt_start};

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            state        <= IDLE;
            timer        <= 8'd0;
            gate         <= 1'b0;
            ack_seen_low <= 1'b0;
            count        <= 16'd0;
            cnt_done     <= 1'b0;
        end else begin
            case (state)
                IDLE, DONE:
                    if (start_sync[1] && !start_sync[2]) begin
                        state        <= GATE;
                        gate         <= 1'b1;
                        timer        <= 8'd0;
                        ack_seen_low <= 1'b0;
                        cnt_done     <= 1'b0;
                    end
                GATE: begin
                    if (!ack_ref) ack_seen_low <= 1'b1;
                    if (timer == gate_last) begin
                        state <= WAIT;
                        gate  <= 1'b0;
                        timer <= 8'd0;
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end
                WAIT: begin
                    if (!ack_ref) ack_seen_low <= 1'b1;
                    if (ack_ref && ack_seen_low) begin
                        state    <= DONE;
                        count    <= div_count;
                        cnt_done <= 1'b1;
                    end else if (timer == TIMEOUT_LAST) begin
                        state    <= DONE;
                        count    <= 16'd0;
                        cnt_done <= 1'b1;
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end
            endcase
        end

    // divided-clock domain
    logic gate_meta, gate_div, gate_last_div;

    always_ff @(posedge div_clk or negedge div_reset_n)
        if (!div_reset_n) {gate_last_div, gate_div, gate_meta} <= 3'b000;
        else              {gate_last_div, gate_div, gate_meta} <= {gate_div, gate_meta, gate};

    always_ff @(posedge div_clk or negedge div_reset_n)
        if (!div_reset_n) begin
            div_count  <= 16'd0;
            frozen_ack <= 1'b0;
        end else if (gate_div) begin
            frozen_ack <= 1'b0;
            if (!gate_last_div)           div_count <= 16'd1;
            else if (div_count != 16'hffff) div_count <= div_count + 16'd1;
        end else if (gate_last_div) begin
            frozen_ack <= 1'b1;
        end

endmodule
