`timescale 1ns / 1ps

module neptic_ctrl_tb;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, fast = 1'b0, filt = 1'b0, chop = 1'b0;
    logic v, rstl, sel, chopper, drdy, busy, ovr;
    logic [15:0] dout;
    logic [63:0] u = '0;
    int failures = 0;

    neptic_ctrl dut (.*);
    neptic_loop loop (.*);

    always #500 clk = ~clk;

    // bits as the decimator sees them, at each rising edge
    int bits[$];
    always @(posedge clk) bits.push_back(v ? 1 : -1);

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // reference result from the bits seen after the analog reset; the bit taken
    // in the reset cycle itself carries no weight
    function automatic int expected(int first, int cycles);
        real a2, scaled;
        a2 = 0.0;
        for (int k = 0; k < cycles; k++)
            a2 += (cycles - k) * bits[first + 1 + k];
        scaled = a2 * 32768.0 / (0.75 * cycles * (cycles + 1) / 2.0);
        if (scaled > 32767.0) return 32767;
        if (scaled < -32768.0) return -32768;
        return int'(scaled);
    endfunction

    // the ideal loop run apart from the model: a reset timing that lets a bit into the
    // wrong cycle changes most results by far more than one step of A2
    function automatic int ideal(real input_value, int cycles);
        real x, z, v_prev, bit_now, scaled;
        int a1, a2;
        x = 0.0;
        z = 0.0;
        v_prev = 0.0;
        a1 = 0;
        a2 = 0;
        for (int n = 0; n < cycles; n++) begin
            z = x + input_value - v_prev + z;
            bit_now = (z > 0.0) ? 1.0 : -1.0;
            x = x + input_value - bit_now;
            v_prev = bit_now;
            a1 += int'(bit_now);
            a2 += a1;
        end
        scaled = a2 * 32768.0 / (0.75 * cycles * (cycles + 1) / 2.0);
        if (scaled > 32767.0) return 32767;
        if (scaled < -32768.0) return -32768;
        return int'(scaled);
    endfunction

    task automatic check_ideal(input real input_value, input int cycles, input int code);
        int reference;
        reference = ideal(input_value, cycles);
        check(code - reference <= 1 && reference - code <= 1,
              $sformatf("u=%f at %0d cycles: dout %0d, ideal loop %0d", input_value, cycles, code, reference));
    endtask

    task automatic convert(input real input_value, input bit fast_mode, output int code, output bit clipped);
        int cycles, first, waited;
        cycles = fast_mode ? 32 : 128;
        u = $realtobits(input_value);
        fast = fast_mode;
        @(negedge clk) start = 1'b1;
        @(posedge clk);
        #1 check(busy, "busy rises with the start edge");
        first = bits.size() + 1;
        @(negedge clk) start = 1'b0;
        fast = ~fast_mode;
        waited = 0;
        while (!drdy) begin
            @(posedge clk);
            #1 waited++;
            check(busy || drdy, "busy holds until drdy");
            if (waited == 5)
                check(!rstl, "the integrator leaves reset for the run");
        end
        check(waited == cycles + 3, $sformatf("drdy after %0d cycles, not %0d", waited, cycles + 3));
        check(!busy, "busy falls with drdy");
        check(rstl, "the integrator waits in reset after the result");
        code = $signed(dout);
        clipped = ovr;
        check(code - expected(first, cycles) <= 1 && expected(first, cycles) - code <= 1,
              $sformatf("u=%f dout %0d against %0d from the bits", input_value, code, expected(first, cycles)));
        check_ideal(input_value, cycles, code);
        @(posedge clk);
        #1 check(!drdy, "drdy lasts one cycle");
        check(dout == 16'(code), "dout holds after drdy");
    endtask

    task automatic in_range(input real input_value, input bit fast_mode);
        int code;
        bit clipped;
        real lsb, error;
        convert(input_value, fast_mode, code, clipped);
        lsb = fast_mode ? 256.0 : 16.0;
        error = (code - input_value / 0.75 * 32768.0) / lsb;
        check(!clipped, $sformatf("u=%f not clipped", input_value));
        check(error < 2.0 && error > -2.0, $sformatf("u=%f error %f LSB", input_value, error));
    endtask

    initial begin
        int code;
        bit clipped;
        #1700 rst_n = 1'b1;

        in_range(-0.675, 1'b0);
        in_range(0.675, 1'b0);
        in_range(0.0, 1'b0);
        in_range(0.3, 1'b0);
        in_range(-0.51, 1'b0);
        in_range(-0.675, 1'b1);
        in_range(0.675, 1'b1);
        in_range(0.0, 1'b1);
        in_range(0.123, 1'b1);

        // full scale and beyond clip and flag
        convert(0.8, 1'b0, code, clipped);
        check(code == 32767 && clipped, "+0.64 V clips to 32767 with ovr");
        convert(-0.9, 1'b1, code, clipped);
        check(code == -32768 && clipped, "-0.72 V clips to -32768 with ovr");
        convert(0.2, 1'b1, code, clipped);
        check(!clipped, "ovr clears on the next result");

        // fast taken at start, in both directions
        in_range(0.45, 1'b0);
        in_range(-0.45, 1'b1);

        // a start during a conversion restarts it, with the input and fast of the new start
        u = $realtobits(0.1);
        fast = 1'b0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (10) @(negedge clk);
        u = $realtobits(-0.2);
        fast = 1'b1;
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        fast = 1'b0;
        for (int n = 0; n < 34; n++) begin
            @(posedge clk);
            #1 check(!drdy, "no result from the interrupted conversion");
            check(busy, "busy holds through the restart");
        end
        @(posedge clk);
        #1 check(drdy, "restarted conversion ends 35 cycles after its start");
        check_ideal(-0.2, 32, $signed(dout));

        // start held high starts only one conversion
        @(negedge clk) start = 1'b1;
        repeat (140) @(posedge clk);
        #1 check(!busy, "start held high runs once");
        @(negedge clk) start = 1'b0;

        // asynchronous reset in the middle of a conversion
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (5) @(negedge clk);
        #100 rst_n = 1'b0;
        #1 check(!busy && !drdy && rstl && dout == 0, "reset clears the outputs at once and holds the integrator in reset");
        #200 rst_n = 1'b1;
        repeat (40) @(posedge clk);
        #1 check(!busy && !drdy, "nothing runs after reset");

        // the next conversion starts clean
        in_range(-0.2, 1'b0);
        in_range(0.6, 1'b1);

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
