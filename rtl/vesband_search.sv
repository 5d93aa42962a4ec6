module vesband_search (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       start,
    input  logic       abort,
    input  logic       park,
    input  logic       faster,
    input  logic       override_on,
    input  logic [4:0] override_band,
    input  logic [2:0] trial_preset,

    output logic [4:0] band,
    output logic       busy,
    output logic       done,

    output logic       restart,
    output logic [2:0] preset,
    output logic       cmp_reset,
    output logic       run,
    output logic       swap,
    output logic       strobe
);

    // Each run must pass two pulses of the halved divider output, four divider periods, and the early
    // trials see the widest period ratios: up to 2.5 at code 16 and about 1.7 at code 8. The runs of
    // the first trials are therefore longer than the five cycles that suffice near a ratio of 1.
    function automatic logic [4:0] run_cycles(input logic [2:0] bit_index);
        case (bit_index)
            3'd4:    run_cycles = 5'd11;
            3'd3:    run_cycles = 5'd8;
            3'd2:    run_cycles = 5'd6;
            default: run_cycles = 5'd5;
        endcase
    endfunction

    logic [2:0] bit_index;
    logic [4:0] step;
    logic [4:0] code;
    logic [4:0] result;

    logic [2:0] bit_next;
    logic [4:0] step_next;
    logic [4:0] code_next;
    logic [4:0] result_next;
    logic       busy_next;
    logic       done_next;
    logic [4:0] kept;
    logic [4:0] last_step;

    // trial sequence
    // The latch output falls with the strobe, so the strobe stays high for a cycle after the edge that
    // samples faster, and the decision takes that sample from the synchroniser two edges later.
    always_comb begin
        bit_next = bit_index;
        step_next = step;
        code_next = code;
        result_next = result;
        busy_next = busy;
        done_next = 1'b0;
        last_step = 5'd6 + (run_cycles(bit_index) << 1);
        kept = faster ? code : code & ~(5'd1 << bit_index);

        if (abort) begin
            busy_next = 1'b0;
        end else if (start) begin
            busy_next = 1'b1;
            bit_next = 3'd4;
            step_next = 5'd0;
            code_next = 5'b10000;
        end else if (busy) begin
            if (step != last_step) begin
                step_next = step + 5'd1;
            end else if (bit_index == 3'd0) begin
                busy_next = 1'b0;
                done_next = 1'b1;
                code_next = kept;
                result_next = kept;
            end else begin
                bit_next = bit_index - 3'd1;
                step_next = 5'd0;
                code_next = kept | (5'd1 << (bit_index - 3'd1));
            end
        end
    end

    // outputs, registered on the next step
    logic [4:0] length;
    logic [4:0] strobe_step;
    logic       first_run;
    logic       second_run;
    logic       measuring;

    always_comb begin
        length = run_cycles(bit_next);
        strobe_step = 5'd3 + (length << 1);
        first_run = step_next >= 5'd2 && step_next < 5'd2 + length;
        second_run = step_next >= 5'd3 + length && step_next < strobe_step;
        measuring = step_next >= 5'd2 && step_next <= strobe_step + 5'd2;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_index <= 3'd0;
            step <= 5'd0;
            code <= 5'd0;
            result <= 5'd0;
            busy <= 1'b0;
            done <= 1'b0;
            band <= 5'd0;
            restart <= 1'b1;
            preset <= 3'd0;
            cmp_reset <= 1'b1;
            run <= 1'b0;
            swap <= 1'b0;
            strobe <= 1'b0;
        end else begin
            bit_index <= bit_next;
            step <= step_next;
            code <= code_next;
            result <= result_next;
            busy <= busy_next;
            done <= done_next;
            band <= busy_next ? code_next : override_on ? override_band : result_next;
            restart <= busy_next ? step_next == 5'd0 : park;
            preset <= busy_next ? trial_preset : 3'd0;
            cmp_reset <= !(busy_next && measuring);
            run <= busy_next && (first_run || second_run);
            swap <= busy_next && step_next >= 5'd2 + length;
            strobe <= busy_next && step_next >= strobe_step && step_next <= strobe_step + 5'd2;
        end
    end

endmodule
