// Self-checking bench for lo_fcount against a reference model timed from the recorded clock edges
`timescale 1ns / 1fs

module lo_fcount_tb;

    localparam int TIMEOUT = 64;

    logic        ref_clk = 1'b0, div_clk = 1'b0;
    logic        rst_n = 1'b1, cnt_start = 1'b0;
    logic [1:0]  gate_sel = 2'd0;
    logic [15:0] count;
    logic        cnt_done;

    lo_fcount dut (.ref_clk, .rst_n, .cnt_start, .gate_sel, .div_clk, .count, .cnt_done);

    // clocks
    realtime ref_half = 10.0, div_half = 15.15;
    bit      div_run = 1'b1;

    always #(ref_half) ref_clk = ~ref_clk;

    initial begin
        #3.7;
        forever begin
            if (div_run) div_clk = ~div_clk;
            else         div_clk = 1'b0;
            #(div_half);
        end
    end

    // edge records
    realtime ref_edges[$], div_edges[$];
    realtime ack_times[$];
    bit      ack_values[$];

    always @(posedge ref_clk) ref_edges.push_back($realtime);
    always @(posedge div_clk) div_edges.push_back($realtime);

    int failures = 0, unknown_outputs = 0, readings = 0;
    bit reset_seen = 1'b0;
    realtime done_time = -1.0;

    always @(posedge cnt_done)
        if (done_time < 0.0) done_time = $realtime;

    // unknown outputs from the first reset on, sampled away from the reference edge
    always @(negedge ref_clk)
        if (reset_seen && ((^{count, cnt_done}) === 1'bx)) begin
            if (unknown_outputs == 0) $display("unknown output at %.3f ns: count %b done %b", $realtime, count, cnt_done);
            unknown_outputs++;
        end

    // model: acknowledge level just before time t
    function automatic bit model_ack(realtime t);
        bit value = 1'b0;
        foreach (ack_times[i])
            if (ack_times[i] < t) value = ack_values[i];
        return value;
    endfunction

    function automatic int first_ref_after(realtime t);
        foreach (ref_edges[i])
            if (ref_edges[i] > t) return i;
        return -1;
    endfunction

    function automatic int first_div_after(realtime t);
        foreach (div_edges[i])
            if (div_edges[i] > t) return i;
        return -1;
    endfunction

    function automatic int gate_cycles(logic [1:0] select);
        case (select)
            2'd0: return 4;
            2'd1: return 16;
            2'd2: return 64;
            default: return 256;
        endcase
    endfunction

    task automatic apply_reset();
        rst_n = 1'b0;
        reset_seen = 1'b1;
        ack_times.delete();
        ack_values.delete();
        ack_times.push_back($realtime);
        ack_values.push_back(1'b0);
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (12) @(negedge ref_clk);
    endtask

    // one reading: start, wait for done, compare count and the edge that raised done
    task automatic reading(input logic [1:0] select, input string name);
        realtime start_time, rise, fall, expected_time;
        int r0, rf, a, b, gate, expected_count, k, j;
        bit seen_low, accepted;

        readings++;
        gate = gate_cycles(select);
        gate_sel = select;
        @(negedge ref_clk);
        #(ref_half / 3);

        // edges from here on; the acknowledge keeps its present level
        seen_low = model_ack($realtime);
        ack_times.delete();
        ack_values.delete();
        ack_times.push_back($realtime);
        ack_values.push_back(seen_low);
        ref_edges.delete();
        div_edges.delete();

        start_time = $realtime;
        done_time = -1.0;
        cnt_start = 1'b1;
        // the whole window runs, so the model has every edge it needs after an early done
        for (k = 0; k < gate + TIMEOUT + 8; k++) begin
            @(negedge ref_clk);
            if (k == 3) cnt_start = 1'b0;
        end
        cnt_start = 1'b0;
        repeat (2) @(negedge ref_clk);

        // gate edges in the reference domain
        r0 = first_ref_after(start_time) + 2;
        if (r0 < 2) r0 = 2;
        rise = ref_edges[r0];
        rf = r0 + gate;
        fall = ref_edges[rf];

        // divided domain: count, acknowledge low and high
        a = first_div_after(rise);
        b = first_div_after(fall);
        expected_count = 0;
        if (a >= 0) begin
            expected_count = (b >= 0 ? b : div_edges.size()) - a;
            if (a + 2 < div_edges.size()) begin
                ack_times.push_back(div_edges[a + 2]);
                ack_values.push_back(1'b0);
            end
        end
        if (b >= 0 && b + 2 < div_edges.size()) begin
            ack_times.push_back(div_edges[b + 2]);
            ack_values.push_back(1'b1);
        end
        if (expected_count > 16'hffff) expected_count = 16'hffff;

        // reference domain: accepted acknowledge or timeout
        seen_low = 1'b0;
        accepted = 1'b0;
        expected_time = ref_edges[rf + TIMEOUT];
        for (k = rf + 1; k <= rf + TIMEOUT; k++) begin
            if (model_ack(ref_edges[k - 2]) && seen_low) begin
                accepted = 1'b1;
                expected_time = ref_edges[k];
                break;
            end
            for (j = r0 + 1; j <= k; j++)
                if (!model_ack(ref_edges[j - 2])) seen_low = 1'b1;
        end
        if (!accepted) expected_count = 0;

        if (done_time < 0.0) begin
            failures++;
            $display("FAIL %s: cnt_done never rose", name);
        end else if (done_time != expected_time || count !== expected_count[15:0]) begin
            failures++;
            $display("FAIL %s: count %0d at %.3f ns, model %0d at %.3f ns", name, count, done_time,
                     expected_count, expected_time);
        end else begin
            $display("pass %s: count %0d at %.3f ns", name, count, done_time);
        end
    endtask

    task automatic set_clocks(input realtime ref_period, input realtime div_period);
        ref_half = ref_period / 2;
        div_half = div_period / 2;
        repeat (4) @(negedge ref_clk);
    endtask

    initial begin
        apply_reset();

        // divided clock slower than the reference
        set_clocks(20.0, 30.303);
        for (int s = 0; s < 4; s++) reading(s[1:0], $sformatf("ref 50 MHz div 33 MHz gate %0d", s));
        set_clocks(20.0, 38.4615);
        for (int s = 0; s < 4; s++) reading(s[1:0], $sformatf("ref 50 MHz div 26 MHz gate %0d", s));

        // repeated short gates without reset
        set_clocks(20.0, 30.303);
        for (int n = 0; n < 6; n++) reading(2'd0, $sformatf("short gate repeat %0d", n));

        // divided clock faster than the reference
        set_clocks(50.0, 22.727);
        for (int s = 0; s < 4; s++) reading(s[1:0], $sformatf("ref 20 MHz div 44 MHz gate %0d", s));
        set_clocks(100.0, 26.385);
        for (int s = 0; s < 4; s++) reading(s[1:0], $sformatf("ref 10 MHz div 38 MHz gate %0d", s));

        // saturation
        set_clocks(1000.0, 3.3333);
        reading(2'd3, "saturating count");

        // divided clock stopped between readings
        set_clocks(20.0, 30.303);
        reading(2'd0, "before stop");
        div_run = 1'b0;
        repeat (8) @(negedge ref_clk);
        reading(2'd0, "stopped");
        reading(2'd2, "stopped long gate");
        div_run = 1'b1;
        repeat (8) @(negedge ref_clk);
        reading(2'd0, "restarted");
        reading(2'd1, "restarted gate 1");

        // reset during a reading
        gate_sel = 2'd3;
        cnt_start = 1'b1;
        repeat (40) @(negedge ref_clk);
        cnt_start = 1'b0;
        apply_reset();
        reading(2'd1, "after reset");

        // divided clock absent from reset
        div_run = 1'b0;
        apply_reset();
        reading(2'd0, "no divided clock");
        div_run = 1'b1;
        repeat (8) @(negedge ref_clk);
        reading(2'd0, "divided clock back");

        $display("readings = %0d", readings);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
