`timescale 1ns / 1ps

module power_tb;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic fast = 1'b0;
    // the third accumulator and the chopper run, as they add the most logic activity
    logic filt = 1'b1;
    logic chop = 1'b1;
    logic v = 1'b0;

    logic [15:0] dout, dout_rtl;
    logic rstl, sel, chopper, drdy, busy, ovr;
    logic rstl_rtl, sel_rtl, chopper_rtl, drdy_rtl, busy_rtl, ovr_rtl;

    neptic_ctrl_routed dut (
        .clk(clk), .rst_n(rst_n), .start(start), .fast(fast), .filt(filt), .chop(chop), .v(v),
        .rstl(rstl), .sel(sel), .chopper(chopper), .dout(dout), .drdy(drdy), .busy(busy), .ovr(ovr)
    );

    neptic_ctrl reference (
        .clk(clk), .rst_n(rst_n), .start(start), .fast(fast), .filt(filt), .chop(chop), .v(v),
        .rstl(rstl_rtl), .sel(sel_rtl), .chopper(chopper_rtl), .dout(dout_rtl), .drdy(drdy_rtl), .busy(busy_rtl), .ovr(ovr_rtl)
    );

    always #500 clk = ~clk;

    // first-order delta-sigma loop of a constant input, one decision per cycle
    real level = 0.0;
    real integrator = 0.0;
    always @(negedge clk) begin
        if (rstl_rtl) begin
            integrator = 0.0;
        end else begin
            v <= (integrator >= 0.0);
            integrator = integrator + level - ((integrator >= 0.0) ? 1.0 : -1.0);
        end
    end

    integer mismatches = 0;
    integer conversions = 0;
    always @(negedge clk) begin
        if (rst_n && {dout, rstl, sel, chopper, drdy, busy, ovr}
                     !== {dout_rtl, rstl_rtl, sel_rtl, chopper_rtl, drdy_rtl, busy_rtl, ovr_rtl})
            mismatches = mismatches + 1;
        if (rst_n && drdy_rtl) begin
            conversions = conversions + 1;
            $display("result fast %0d filt %0d chop %0d dout %0d ovr %0d", fast, filt, chop, $signed(dout), ovr);
        end
    end

    task automatic convert(input logic use_fast, input real input_level, input integer cycles);
        level = input_level;
        fast <= use_fast;
        start <= 1'b1;
        repeat (2) @(negedge clk);
        start <= 1'b0;
        repeat (cycles) begin
            @(negedge clk);
            if (drdy_rtl) return;
        end
        $display("error: no result within %0d cycles", cycles);
        $finish;
    endtask

    string vcd;
    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) vcd = "power.vcd";
        $dumpfile(vcd);
        $dumpvars(0, dut);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        convert(1'b0, 0.3, 160);
        repeat (2) @(negedge clk);
        convert(1'b1, -0.55, 60);
        repeat (2) @(negedge clk);

        $display("conversions = %0d", conversions);
        $display("mismatches = %0d", mismatches);
        $finish;
    end
endmodule
