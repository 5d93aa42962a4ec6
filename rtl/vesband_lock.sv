module vesband_lock #(
    parameter int LOCK_CYCLES = 32,
    parameter int LOSS_CYCLES = 4,
    parameter int TIMEOUT_CYCLES = 500
) (
    input  logic clk,
    input  logic rst_n,

    input  logic closed,
    input  logic counting,
    input  logic wide,

    output logic locked,
    output logic acquired,
    output logic lost,
    output logic timed_out
);

    logic [5:0] in_window;
    logic [2:0] wide_run;
    logic [8:0] timer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_window <= 6'd0;
            wide_run <= 3'd0;
            timer <= 9'd0;
            locked <= 1'b0;
            acquired <= 1'b0;
            lost <= 1'b0;
            timed_out <= 1'b0;
        end else if (!closed) begin
            in_window <= 6'd0;
            wide_run <= 3'd0;
            timer <= 9'd0;
            locked <= 1'b0;
            acquired <= 1'b0;
            lost <= 1'b0;
            timed_out <= 1'b0;
        end else if (!locked) begin
            acquired <= 1'b0;
            lost <= 1'b0;
            wide_run <= 3'd0;

            // timeout, counted from the cycle the loop closes
            if (!timed_out) begin
                if (timer == 9'(TIMEOUT_CYCLES - 1))
                    timed_out <= 1'b1;
                else
                    timer <= timer + 9'd1;
            end

            // consecutive cycles inside the window
            if (counting && !timed_out) begin
                if (wide) begin
                    in_window <= 6'd0;
                end else if (in_window == 6'(LOCK_CYCLES - 1)) begin
                    in_window <= 6'd0;
                    locked <= 1'b1;
                    acquired <= 1'b1;
                end else begin
                    in_window <= in_window + 6'd1;
                end
            end
        end else begin
            acquired <= 1'b0;

            // consecutive wide cycles
            if (!wide) begin
                wide_run <= 3'd0;
            end else if (wide_run == 3'(LOSS_CYCLES - 1)) begin
                wide_run <= 3'd0;
                locked <= 1'b0;
                lost <= 1'b1;
            end else begin
                wide_run <= wide_run + 3'd1;
            end
        end
    end

endmodule
