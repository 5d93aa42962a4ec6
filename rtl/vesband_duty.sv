module vesband_duty #(
    parameter int DECISION_CYCLES = 8,
    parameter int FREEZE_CYCLES = 10,
    parameter logic [6:0] START_CODE = 7'd64
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       duty_high,

    output logic [6:0] code
);

    logic       enabled;
    logic [3:0] freeze;
    logic [2:0] phase;

    // A higher code raises the spine duty, so a high duty steps the code down.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enabled <= 1'b0;
            freeze <= 4'd0;
            phase <= 3'd0;
            code <= START_CODE;
        end else begin
            enabled <= enable;

            if (enable && !enabled) begin
                freeze <= 4'(FREEZE_CYCLES);
                phase <= 3'd0;
            end else if (enable && freeze != 4'd0) begin
                freeze <= freeze - 4'd1;
            end else if (enable) begin
                phase <= phase + 3'd1;
                if (phase == 3'(DECISION_CYCLES - 1)) begin
                    phase <= 3'd0;
                    if (duty_high && code != 7'd0)
                        code <= code - 7'd1;
                    else if (!duty_high && code != 7'd127)
                        code <= code + 7'd1;
                end
            end
        end
    end

endmodule
