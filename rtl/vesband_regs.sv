module vesband_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        relock,
    output logic        band_override_on,
    output logic        pump_override_on,
    output logic [4:0]  ratio,
    output logic        ratio_changed,
    output logic [4:0]  override_band,
    output logic [4:0]  override_pump,

    input  logic        locked,
    input  logic        searching,
    input  logic        cal_failed,
    input  logic [4:0]  band,
    input  logic [4:0]  pump_code,
    input  logic [7:0]  lock_count,
    input  logic [6:0]  duty_code
);

    localparam logic [4:0] CTRL     = 5'h00;
    localparam logic [4:0] RATIO    = 5'h04;
    localparam logic [4:0] STATUS   = 5'h08;
    localparam logic [4:0] OVERRIDE = 5'h0C;
    localparam logic [4:0] DUTY     = 5'h10;

    localparam logic [31:0] RATIO_LOW  = 32'd12;
    localparam logic [31:0] RATIO_HIGH = 32'd24;

    logic ratio_refused;
    logic ratio_valid;
    logic writable;
    logic readable;
    logic error;
    logic write;
    logic [31:0] read_data;

    // address decode
    assign ratio_valid = pwdata >= RATIO_LOW && pwdata <= RATIO_HIGH;
    assign writable = paddr == CTRL || paddr == OVERRIDE || (paddr == RATIO && ratio_valid);
    assign readable = paddr == CTRL || paddr == RATIO || paddr == STATUS || paddr == OVERRIDE || paddr == DUTY;
    assign error = pwrite ? !writable : !readable;
    assign write = psel && penable && pready && pwrite && !error;

    always_comb begin
        case (paddr)
            CTRL:     read_data = {28'd0, pump_override_on, band_override_on, 1'b0, enable};
            RATIO:    read_data = {27'd0, ratio};
            STATUS:   read_data = {lock_count, 3'd0, pump_code, 3'd0, band, 4'd0,
                                   ratio_refused, cal_failed, searching, locked};
            OVERRIDE: read_data = {19'd0, override_pump, 3'd0, override_band};
            DUTY:     read_data = {25'd0, duty_code};
            default:  read_data = 32'd0;
        endcase
    end

    // response, captured in both phases and held until the next transfer
    // pready rises a cycle after reset, so that a transfer during the reset release waits.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pready <= 1'b0;
            prdata <= 32'd0;
            pslverr <= 1'b0;
        end else if (psel) begin
            pready <= 1'b1;
            prdata <= pwrite || error ? 32'd0 : read_data;
            pslverr <= error;
        end else begin
            pready <= 1'b1;
        end
    end

    // registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            relock <= 1'b0;
            band_override_on <= 1'b0;
            pump_override_on <= 1'b0;
            ratio <= 5'd24;
            ratio_changed <= 1'b0;
            ratio_refused <= 1'b0;
            override_band <= 5'd0;
            override_pump <= 5'd0;
        end else begin
            relock <= write && paddr == CTRL && pwdata[1];
            ratio_changed <= write && paddr == RATIO && pwdata[4:0] != ratio;

            if (write && paddr == CTRL) begin
                enable <= pwdata[0];
                band_override_on <= pwdata[2];
                pump_override_on <= pwdata[3];
            end

            if (psel && penable && pready && pwrite && paddr == RATIO) begin
                ratio_refused <= !ratio_valid;
                if (ratio_valid)
                    ratio <= pwdata[4:0];
            end

            if (write && paddr == OVERRIDE) begin
                override_band <= pwdata[4:0];
                override_pump <= pwdata[12:8];
            end
        end
    end

endmodule
