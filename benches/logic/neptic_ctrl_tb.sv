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

    // bits as the decimator sees them, and the chopper as the clock generator takes it, at each rising edge
    int bits[$];
    bit choppers[$];
    always @(posedge clk) begin
        bits.push_back(v ? 1 : -1);
        choppers.push_back(chopper);
    end

    // a large integrator offset, so that the chopper's sequence shows in DOUT
    localparam real VOS = 0.05;

    function automatic int scaled_code(real total, int cycles, bit filt_mode);
        real scaled, weight;
        weight = filt_mode ? cycles * (cycles + 1.0) * (cycles + 2.0) / 6.0 : cycles * (cycles + 1.0) / 2.0;
        scaled = total * 32768.0 / (0.75 * weight);
        if (scaled > 32767.0) return 32767;
        if (scaled < -32768.0) return -32768;
        return int'(scaled);
    endfunction

    // c[n] = (-1)^(number of ones in n); the reset cycle before n = 0 is +1
    function automatic int chop_sign(int n);
        if (n < 0) return 1;
        return ($countones(n) % 2) ? -1 : 1;
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // reference result from the bits seen after the analog reset; the bit taken
    // in the reset cycle itself carries no weight
    function automatic int expected(int first, int cycles, bit filt_mode);
        real total;
        total = 0.0;
        for (int k = 0; k < cycles; k++)
            total += (filt_mode ? (cycles - k) * (cycles - k + 1) / 2 : cycles - k) * bits[first + 1 + k];
        return scaled_code(total, cycles, filt_mode);
    endfunction

    // the ideal loop run apart from the model: a reset timing that lets a bit into the
    // wrong cycle changes most results by far more than one step of A2; slip moves the
    // chopper's sequence by that many cycles late (negative: early)
    function automatic int ideal(real input_value, int cycles, bit filt_mode, bit chop_mode, int slip, real vos);
        real x, z, v_prev, bit_now;
        int a1, a2, a3;
        x = 0.0;
        z = 0.0;
        v_prev = 0.0;
        a1 = 0;
        a2 = 0;
        a3 = 0;
        for (int n = 0; n < cycles; n++) begin
            z = x + input_value - v_prev + z;
            bit_now = (z > 0.0) ? 1.0 : -1.0;
            x = x + input_value - bit_now + (chop_mode ? chop_sign(n - slip) : 1) * vos;
            v_prev = bit_now;
            a1 += int'(bit_now);
            a2 += a1;
            a3 += a2;
        end
        return scaled_code(filt_mode ? a3 : a2, cycles, filt_mode);
    endfunction

    function automatic bit near(int code, int reference, int tolerance);
        return code - reference <= tolerance && reference - code <= tolerance;
    endfunction

    task automatic check_ideal(input real input_value, input int cycles, input bit filt_mode, input bit chop_mode,
                               input int code);
        int reference, late, early;
        reference = ideal(input_value, cycles, filt_mode, chop_mode, 0, loop.vos);
        check(near(code, reference, 1),
              $sformatf("u=%f at %0d cycles, filt %0d, chop %0d: dout %0d, ideal loop %0d",
                        input_value, cycles, filt_mode, chop_mode, code, reference));

        // a sequence one cycle late or early must give another code, or the check above sees no slip
        if (chop_mode && loop.vos != 0.0) begin
            late = ideal(input_value, cycles, filt_mode, 1'b1, 1, loop.vos);
            early = ideal(input_value, cycles, filt_mode, 1'b1, -1, loop.vos);
            check(!near(late, reference, 3) && !near(early, reference, 3),
                  $sformatf("slipped sequences give %0d and %0d against %0d", late, early, reference));
            check(!near(code, late, 1) && !near(code, early, 1),
                  $sformatf("dout %0d follows a slipped sequence (%0d late, %0d early)", code, late, early));
        end
    endtask

    // the chopper registered at each edge acts in the analog cycle that the next edge opens,
    // so the value seen at the edge that opens cycle n must be c[n], and +1 in the reset cycle
    task automatic check_chopper(input int first, input int cycles, input bit chop_mode);
        int wrong;
        bit wanted;
        wrong = 0;
        for (int n = -1; n <= cycles; n++) begin
            wanted = chop_mode && n >= 0 && n < cycles && chop_sign(n) < 0;
            if (choppers[first + n] !== wanted)
                wrong++;
        end
        check(wrong == 0, $sformatf("chopper wrong in %0d of the cycles -1 to %0d, chop %0d", wrong, cycles, chop_mode));
    endtask

    task automatic convert(input real input_value, input bit fast_mode, input bit filt_mode, input bit chop_mode,
                           output int code, output bit clipped);
        int cycles, first, waited;
        cycles = fast_mode ? 32 : 128;
        u = $realtobits(input_value);
        fast = fast_mode;
        filt = filt_mode;
        chop = chop_mode;
        @(negedge clk) start = 1'b1;
        @(posedge clk);
        #1 check(busy, "busy rises with the start edge");
        first = bits.size() + 1;
        @(negedge clk) start = 1'b0;
        fast = ~fast_mode;
        filt = ~filt_mode;
        chop = ~chop_mode;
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
        check(near(code, expected(first, cycles, filt_mode), 1),
              $sformatf("u=%f filt %0d: dout %0d against %0d from the bits", input_value, filt_mode, code,
                        expected(first, cycles, filt_mode)));
        check_ideal(input_value, cycles, filt_mode, chop_mode, code);
        check_chopper(first, cycles, chop_mode);
        @(posedge clk);
        #1 check(!drdy, "drdy lasts one cycle");
        check(dout == 16'(code), "dout holds after drdy");
    endtask

    task automatic in_range(input real input_value, input bit fast_mode, input bit filt_mode);
        int code;
        bit clipped;
        real lsb, error;
        convert(input_value, fast_mode, filt_mode, 1'b0, code, clipped);
        lsb = fast_mode ? 256.0 : 16.0;
        error = (code - input_value / 0.75 * 32768.0) / lsb;
        check(!clipped, $sformatf("u=%f not clipped", input_value));
        check(error < 2.0 && error > -2.0, $sformatf("u=%f error %f LSB", input_value, error));
    endtask

    // a conversion cut short ten cycles after its start, to be restarted by the next convert
    task automatic interrupted(input real input_value, input bit fast_mode, input bit filt_mode, input bit chop_mode);
        u = $realtobits(input_value);
        fast = fast_mode;
        filt = filt_mode;
        chop = chop_mode;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (10) @(negedge clk);
    endtask

    // a 0 V input with the offset: chopped, it reads as without the offset, within 2 codes at
    // 128 cycles and 128 at 32 (the numpy loop moves by at most 1.5 and 88 codes for offsets of
    // 0.01 to 0.1); unchopped, it moves by more than 256 codes (at least 321 there)
    task automatic offset_case(input bit fast_mode, input bit filt_mode);
        int clean, chopped, plain, tolerance;
        bit clipped;
        tolerance = fast_mode ? 128 : 2;
        loop.vos = 0.0;
        convert(0.0, fast_mode, filt_mode, 1'b1, clean, clipped);
        loop.vos = VOS;
        convert(0.0, fast_mode, filt_mode, 1'b1, chopped, clipped);
        convert(0.0, fast_mode, filt_mode, 1'b0, plain, clipped);
        loop.vos = 0.0;
        $display("offset at 0 V, fast %0d filt %0d: %0d without it, %0d chopped, %0d unchopped",
                 fast_mode, filt_mode, clean, chopped, plain);
        check(near(chopped, clean, tolerance),
              $sformatf("fast %0d filt %0d: chopped offset reads %0d, %0d without it", fast_mode, filt_mode, chopped, clean));
        check(!near(plain, clean, 256),
              $sformatf("fast %0d filt %0d: unchopped offset reads %0d, %0d without it", fast_mode, filt_mode, plain, clean));
    endtask

    initial begin
        int code;
        bit clipped;
        #1700 rst_n = 1'b1;

        // A2, then A3, at both lengths
        for (int filt_mode = 0; filt_mode < 2; filt_mode++) begin
            in_range(-0.675, 1'b0, filt_mode[0]);
            in_range(0.675, 1'b0, filt_mode[0]);
            in_range(0.0, 1'b0, filt_mode[0]);
            in_range(0.3, 1'b0, filt_mode[0]);
            in_range(-0.51, 1'b0, filt_mode[0]);
            in_range(-0.675, 1'b1, filt_mode[0]);
            in_range(0.675, 1'b1, filt_mode[0]);
            in_range(0.0, 1'b1, filt_mode[0]);
            in_range(0.123, 1'b1, filt_mode[0]);
        end

        // full scale and beyond clip and flag
        convert(0.8, 1'b0, 1'b0, 1'b0, code, clipped);
        check(code == 32767 && clipped, "+0.64 V clips to 32767 with ovr");
        convert(-0.9, 1'b1, 1'b0, 1'b0, code, clipped);
        check(code == -32768 && clipped, "-0.72 V clips to -32768 with ovr");
        convert(0.2, 1'b1, 1'b0, 1'b0, code, clipped);
        check(!clipped, "ovr clears on the next result");
        convert(0.8, 1'b0, 1'b1, 1'b0, code, clipped);
        check(code == 32767 && clipped, "+0.64 V clips to 32767 with ovr from A3");
        convert(-0.8, 1'b1, 1'b1, 1'b0, code, clipped);
        check(code == -32768 && clipped, "-0.64 V clips to -32768 with ovr from A3");
        convert(0.2, 1'b1, 1'b1, 1'b0, code, clipped);
        check(!clipped, "ovr clears on the next result from A3");

        // fast and filt taken at start, in both directions
        in_range(0.45, 1'b0, 1'b0);
        in_range(-0.45, 1'b1, 1'b1);
        in_range(0.45, 1'b0, 1'b1);
        in_range(-0.45, 1'b1, 1'b0);

        // a start during a conversion restarts it, with the input and fast of the new start
        u = $realtobits(0.1);
        fast = 1'b0;
        filt = 1'b0;
        chop = 1'b0;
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
        check_ideal(-0.2, 32, 1'b0, 1'b0, $signed(dout));

        // filt and chop of the new start, in both directions
        interrupted(0.1, 1'b0, 1'b0, 1'b0);
        convert(-0.2, 1'b1, 1'b1, 1'b1, code, clipped);
        interrupted(0.3, 1'b1, 1'b1, 1'b1);
        convert(0.25, 1'b0, 1'b0, 1'b0, code, clipped);
        interrupted(-0.3, 1'b0, 1'b1, 1'b0);
        convert(0.6, 1'b0, 1'b0, 1'b1, code, clipped);
        interrupted(0.5, 1'b1, 1'b0, 1'b1);
        convert(-0.6, 1'b1, 1'b1, 1'b0, code, clipped);

        // the chopped offset at both lengths, from both accumulators
        offset_case(1'b0, 1'b0);
        offset_case(1'b0, 1'b1);
        offset_case(1'b1, 1'b0);
        offset_case(1'b1, 1'b1);

        // the sequence and its lead off midscale, with the offset
        loop.vos = VOS;
        convert(0.31, 1'b0, 1'b1, 1'b1, code, clipped);
        convert(-0.52, 1'b1, 1'b0, 1'b1, code, clipped);
        loop.vos = 0.0;

        // start held high starts only one conversion
        @(negedge clk) start = 1'b1;
        repeat (140) @(posedge clk);
        #1 check(!busy, "start held high runs once");
        @(negedge clk) start = 1'b0;

        // asynchronous reset in the middle of a conversion
        chop = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (5) @(negedge clk);
        #100 rst_n = 1'b0;
        #1 check(!busy && !drdy && rstl && !chopper && dout == 0,
                 "reset clears the outputs at once and holds the integrator in reset");
        #200 rst_n = 1'b1;
        repeat (40) @(posedge clk);
        #1 check(!busy && !drdy && !chopper, "nothing runs after reset");

        // the next conversion starts clean
        in_range(-0.2, 1'b0, 1'b0);
        in_range(0.6, 1'b1, 1'b1);

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
