`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [4:0]  paddr;
    logic [31:0] pwdata;
    logic        faster;
    logic        wide;
    logic        duty_high;

    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        bias_enable;
    logic        hold;
    logic        pfd_enable;
    logic        gear;
    logic [4:0]  band;
    logic [4:0]  icp_code;
    logic [4:0]  n;
    logic        restart;
    logic [2:0]  preset;
    logic        swap;
    logic        run;
    logic        cmp_reset;
    logic        strobe;
    logic        dcc_enable;
    logic [6:0]  duty_code;
    logic        locked;
    logic        cal_failed;

    vesband_ctrl dut (.*);

    localparam int OUTPUT_BITS = 32 + 2 + 4 + 5 * 3 + 3 + 6 + 7 + 2;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;
    int seed = 20261220;

    assign outputs = {prdata, pready, pslverr, bias_enable, hold, pfd_enable, gear, band, icp_code, n,
                      restart, preset, swap, run, cmp_reset, strobe, dcc_enable, duty_code, locked, cal_failed};

    function automatic int count_unknown(input logic [OUTPUT_BITS-1:0] value);
        count_unknown = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count_unknown++;
    endfunction

    // inputs from a fixed seed, new values on every falling edge
    task automatic drive_inputs();
        psel = 1'($random(seed));
        penable = 1'($random(seed));
        pwrite = 1'($random(seed));
        paddr = 5'($random(seed));
        pwdata = $random(seed);
        faster = 1'($random(seed));
        wide = 1'($random(seed));
        duty_high = 1'($random(seed));
    endtask

    always #2 clk = !clk;

    always @(negedge clk)
        if (!rst_n)
            drive_inputs();

    initial begin
        logic [OUTPUT_BITS-1:0] check;

        // the counter must see both x and z
        check = '0;
        check[0] = 1'bx;
        check[3] = 1'bz;
        check[OUTPUT_BITS-1] = 1'bx;
        if (count_unknown(check) != 3 || count_unknown('0) != 0 || count_unknown('1) != 0)
            $fatal(1, "error: count_unknown gives %0d for three unknown bits", count_unknown(check));

        drive_inputs();
        #1 rst_n = 1'b0;

        // asynchronous reset, before any clock edge
        #0.5;
        unknown = '0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;

        // and after 40 clock cycles of reset with the inputs moving
        repeat (40) @(posedge clk);
        #1;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;

        if (rst_n !== 1'b0)
            $fatal(1, "error: reset was released");
        $display("outputs = %0d bits", OUTPUT_BITS);
        $display("reset_unknown_bits = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #10000;
        $fatal(1, "error: the reset test did not finish");
    end

endmodule
