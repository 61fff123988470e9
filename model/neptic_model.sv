`timescale 1ns / 1ps

module neptic_loop (
    input  logic        clk,
    input  logic        rstl,
    input  logic        sel,
    input  logic        chopper,
    input  logic [63:0] u,
    output logic        v
);
    real a = 0.4;
    real k = 2.5;
    real c = 1.0;
    real d = 1.0;
    real g_a = 1.0;
    real g_b = 1.0;
    real p = 1.0;
    real offset = 0.0;
    real vos = 0.0;
    real noise_u = 0.0;
    real noise_x = 0.0;
    real noise_z = 0.0;
    longint unsigned seed = 64'd1;

    real x, z, v_prev, v_now, g, u_now, chop_sign;
    real nu, nx, nz;
    logic rst_mid, rst_analog, sel_mid, sel_analog, chop_mid, chop_analog;

    longint unsigned state;
    real spare;
    bit has_spare;

    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 7);
        state = state ^ (state << 17);
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        if (has_spare) begin
            has_spare = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        spare = radius * $sin(angle);
        has_spare = 1'b1;
        return radius * $cos(angle);
    endfunction

    initial begin
        void'($value$plusargs("a=%f", a));
        void'($value$plusargs("k=%f", k));
        void'($value$plusargs("c=%f", c));
        void'($value$plusargs("d=%f", d));
        void'($value$plusargs("g_a=%f", g_a));
        void'($value$plusargs("g_b=%f", g_b));
        void'($value$plusargs("p=%f", p));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("vos=%f", vos));
        void'($value$plusargs("noise_u=%f", noise_u));
        void'($value$plusargs("noise_x=%f", noise_x));
        void'($value$plusargs("noise_z=%f", noise_z));
        void'($value$plusargs("seed=%d", seed));

        // xorshift stays at zero once there
        state = seed ^ 64'h9e37_79b9_7f4a_7c15;
        if (state == 64'd0)
            state = 64'h9e37_79b9_7f4a_7c15;
        has_spare = 1'b0;

        x = 0.0;
        z = 0.0;
        v_prev = 0.0;
        v = 1'b1;
        rst_mid = 1'b0;
        rst_analog = 1'b0;
        sel_mid = 1'b0;
        sel_analog = 1'b0;
        chop_mid = 1'b0;
        chop_analog = 1'b0;
    end

    // rstl, sel and chopper are taken in the middle of the cycle and act from the next one
    always @(posedge clk) begin
        rst_analog <= rst_mid;
        sel_analog <= sel_mid;
        chop_analog <= chop_mid;
    end

    // no strobe in reset, so v holds, and the v[n-1] branch stays off in the first cycle after it
    always @(negedge clk) begin
        rst_mid <= rstl;
        sel_mid <= sel;
        chop_mid <= chopper;

        if (rst_analog) begin
            x = 0.0;
            z = 0.0;
            v_prev = 0.0;
        end else begin
            nu = noise_u * gaussian();
            nx = noise_x * gaussian();
            nz = noise_z * gaussian();
            u_now = $bitstoreal(u);
            g = sel_analog ? g_a : g_b;
            chop_sign = chop_analog ? -1.0 : 1.0;

            z = k * x + u_now + nu - c * v_prev + g * z + nz;
            v_now = (z > offset) ? 1.0 : -1.0;
            x = p * x + a * (u_now + nx - d * v_now + chop_sign * vos);

            v_prev = v_now;
            v <= (v_now > 0.0);
        end
    end
endmodule

module neptic_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fast,
    input  logic        filt,
    input  logic        chop,
    input  logic [63:0] u,
    output logic [15:0] dout,
    output logic        drdy,
    output logic        busy,
    output logic        ovr
);
    logic v, rstl, sel, chopper;

    neptic_loop loop (.*);
    neptic_ctrl ctrl (.*);
endmodule
