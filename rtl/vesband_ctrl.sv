module vesband_ctrl (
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

    input  logic        faster,
    input  logic        wide,
    input  logic        duty_high,

    output logic        bias_enable,
    output logic        hold,
    output logic        pfd_enable,
    output logic        gear,
    output logic [4:0]  band,
    output logic [4:0]  icp_code,
    output logic [4:0]  n,
    output logic        restart,
    output logic [2:0]  preset,
    output logic        swap,
    output logic        run,
    output logic        cmp_reset,
    output logic        strobe,
    output logic        dcc_enable,
    output logic [6:0]  duty_code,

    output logic        locked,
    output logic        cal_failed
);

`include "vesband_pump_table.svh"
`include "vesband_preset_table.svh"

    // sequencer timing, in reference cycles
    localparam logic [6:0] BIAS_CYCLES = 7'd38;
    localparam logic [6:0] HOLD_CYCLES = 7'd25;
    localparam logic [6:0] GEAR_CYCLES = 7'd100;

    typedef enum logic [2:0] {
        OFF,
        BIAS,
        HOLD,
        SEARCH,
        CLOSE,
        ACQUIRE,
        TRACK,
        FAILED
    } state_t;

    // reset, asserted at once and released on the clock
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // inputs from the analog side
    logic [1:0] faster_sync;
    logic [1:0] wide_sync;
    logic [1:0] duty_high_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            faster_sync <= 2'b00;
            wide_sync <= 2'b00;
            duty_high_sync <= 2'b00;
        end else begin
            faster_sync <= {faster_sync[0], faster};
            wide_sync <= {wide_sync[0], wide};
            duty_high_sync <= {duty_high_sync[0], duty_high};
        end
    end

    // registers
    logic       enable;
    logic       relock;
    logic       band_override_on;
    logic       pump_override_on;
    logic       ratio_changed;
    logic [4:0] override_band;
    logic [4:0] override_pump;
    logic [4:0] ratio;
    logic [7:0] lock_count;
    logic       searching;

    state_t state;
    state_t state_next;

    vesband_regs regs (
        .clk(clk),
        .rst_n(reset_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .enable(enable),
        .relock(relock),
        .band_override_on(band_override_on),
        .pump_override_on(pump_override_on),
        .ratio(ratio),
        .ratio_changed(ratio_changed),
        .override_band(override_band),
        .override_pump(override_pump),
        .locked(locked),
        .searching(searching),
        .cal_failed(cal_failed),
        .band(band),
        .pump_code(icp_code),
        .lock_count(lock_count),
        .duty_code(duty_code)
    );

    // band search
    // A trial restarts the divider from its ratio's preset, which puts the halved divider output 45 to 90
    // degrees ahead of the halved reference. The loop closes from preset 0.
    logic       search_start;
    logic       search_abort;
    logic       search_done;
    logic       loop_running;

    assign loop_running = state == ACQUIRE || state == TRACK;

    vesband_search search (
        .clk(clk),
        .rst_n(reset_n),
        .start(search_start),
        .abort(search_abort),
        .park(!loop_running),
        .faster(faster_sync[1]),
        .override_on(band_override_on),
        .override_band(override_band),
        .trial_preset(restart_preset_of(n)),
        .band(band),
        .busy(searching),
        .done(search_done),
        .restart(restart),
        .preset(preset),
        .cmp_reset(cmp_reset),
        .run(run),
        .swap(swap),
        .strobe(strobe)
    );

    // lock detector
    logic acquired;
    logic lost;
    logic timed_out;

    vesband_lock lock (
        .clk(clk),
        .rst_n(reset_n),
        .closed(loop_running),
        .counting(state == TRACK),
        .wide(wide_sync[1]),
        .locked(locked),
        .acquired(acquired),
        .lost(lost),
        .timed_out(timed_out)
    );

    assign dcc_enable = locked;

    // duty loop
    vesband_duty duty (
        .clk(clk),
        .rst_n(reset_n),
        .enable(dcc_enable),
        .duty_high(duty_high_sync[1]),
        .code(duty_code)
    );

    // sequencer
    logic [6:0] timer;
    logic       waited;
    logic       relock_request;

    assign waited = (state == BIAS && timer == BIAS_CYCLES - 7'd1) || (state == HOLD && timer == HOLD_CYCLES - 7'd1);
    assign relock_request = relock || ratio_changed || lost;

    always_comb begin
        state_next = state;
        search_start = 1'b0;
        search_abort = 1'b0;

        case (state)
            OFF:     if (enable) state_next = BIAS;
            BIAS,
            HOLD:    if (waited && band_override_on) begin
                         state_next = CLOSE;
                     end else if (waited) begin
                         state_next = SEARCH;
                         search_start = 1'b1;
                     end
            SEARCH:  if (search_done) state_next = CLOSE;
            CLOSE:   state_next = ACQUIRE;
            ACQUIRE: if (timer == GEAR_CYCLES - 7'd1) state_next = TRACK;
            TRACK:   if (timed_out) state_next = FAILED;
            default: ;
        endcase

        // A new ratio or a relock restarts from the hold wait, which settles the filter at VDD/2 again.
        if (relock_request && state != OFF && state != BIAS && state != HOLD) begin
            state_next = HOLD;
            search_abort = 1'b1;
            search_start = 1'b0;
        end

        if (!enable) begin
            state_next = OFF;
            search_abort = 1'b1;
            search_start = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= OFF;
            timer <= 7'd0;
        end else begin
            state <= state_next;
            timer <= state_next != state ? 7'd0 : timer + 7'd1;
        end
    end

    // controls to the analog side, one register each
    // A new ratio reaches the divider only once the loop is open, on the same edge that holds the spine low.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bias_enable <= 1'b0;
            hold <= 1'b1;
            pfd_enable <= 1'b0;
            gear <= 1'b0;
            icp_code <= 5'd0;
            n <= 5'd24;
            cal_failed <= 1'b0;
            lock_count <= 8'd0;
        end else begin
            bias_enable <= state != OFF;
            hold <= !loop_running;
            pfd_enable <= loop_running;
            gear <= state == ACQUIRE;
            icp_code <= pump_override_on ? override_pump : pump_code_of(band);
            if (!loop_running)
                n <= ratio;
            cal_failed <= state == FAILED;
            if (acquired && lock_count != 8'hff)
                lock_count <= lock_count + 8'd1;
        end
    end

endmodule
