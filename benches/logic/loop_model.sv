`timescale 1ns / 1ps

// difference equations of the noise-coupled loop, clocked as the analog side:
// the decision at the falling edge, the conversion reset one cycle after rstl
module loop_model (
    input  logic clk,
    input  logic rstl,
    output logic v
);
    real u = 0.0;
    real g = 1.0;
    real x, z, v_prev;
    logic rst_mid, rst_analog;

    initial begin
        x = 0.0; z = 0.0; v_prev = 0.0; v = 1'b1;
        rst_mid = 1'b0; rst_analog = 1'b0;
    end

    always @(negedge clk) rst_mid <= rstl;

    always @(posedge clk) begin
        #3 rst_analog = rst_mid;
        if (rst_analog) begin
            x = 0.0;
            z = 0.0;
        end
    end

    always @(negedge clk) begin
        if (rst_analog) begin
            // no strobe in reset, so v holds; the clock generator keeps the v[n-1]
            // branch off in the next cycle
            v_prev = 0.0;
        end else begin
            z = x + u - v_prev + g * z;
            v <= (z >= 0.0);
            v_prev = (z >= 0.0) ? 1.0 : -1.0;
            x = x + u - v_prev;
        end
    end
endmodule
