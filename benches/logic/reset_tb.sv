`timescale 1ns / 1ps

module reset_tb;
    logic clk = 1'b0, rst_n, start = 1'b0, fast = 1'b0, filt = 1'b0, chop = 1'b0, v = 1'b0;
    logic rstl, sel, chopper, drdy, busy, ovr;
    logic [15:0] dout;
    int unknowns = 0;

    neptic_ctrl dut (.*);

    function automatic int count_unknown();
        logic [21:0] outputs;
        outputs = {rstl, sel, chopper, dout, drdy, busy, ovr};
        count_unknown = 0;
        foreach (outputs[i])
            if ($isunknown(outputs[i])) count_unknown++;
    endfunction

    initial begin
        // power-up: the reset pin goes low before any clock edge
        #5 rst_n = 1'b0;
        #5 unknowns += count_unknown();
        repeat (3) begin
            #500 clk = 1'b1;
            #500 clk = 1'b0;
        end
        unknowns += count_unknown();
        rst_n = 1'b1;
        repeat (5) begin
            #500 clk = 1'b1;
            #500 clk = 1'b0;
            unknowns += count_unknown();
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
