`timescale 1ns / 1ps

module neptic_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fast,
    input  logic        filt,
    input  logic        chop,
    input  logic        v,
    output logic        rstl,
    output logic        sel,
    output logic        chopper,
    output logic [15:0] dout,
    output logic        drdy,
    output logic        busy,
    output logic        ovr
);

    typedef enum logic [1:0] {IDLE, RESET, SETTLE, RUN} state_t;

    // 32768 / (0.75 W) in Q10: W = 8256 at 128 cycles, 528 at 32
    localparam int SCALE_128 = 5419;
    localparam int SCALE_32  = 84733;

    // 32768 / (0.75 W3): W3 = 357760 in Q20, 5984 in Q14. Each fits 17 bits, as SCALE_32
    // does, and its rounding moves a full-scale result by 0.02 and 0.1 code.
    localparam int FILT_SCALE_128 = 128055;
    localparam int FILT_SCALE_32  = 119624;

    state_t             state;
    logic               start_q;
    logic               fast_q;
    logic               filt_q;
    logic               chop_q;
    logic               done;
    logic [6:0]         count;
    logic signed [8:0]  a1;
    logic signed [14:0] a2;
    logic signed [19:0] a3;

    logic               start_edge;
    logic signed [8:0]  a1_next;
    logic signed [14:0] a2_next;
    logic signed [19:0] a3_next;
    logic signed [1:0]  bit_value;
    logic [6:0]         last;
    logic [7:0]         cycle_ahead;
    logic               chop_ahead;
    logic signed [19:0] result;
    logic signed [17:0] scale;
    logic signed [36:0] product;
    logic signed [36:0] half;
    logic signed [36:0] sum;
    logic signed [23:0] rounded;

    assign start_edge = start & ~start_q;
    assign bit_value  = v ? 2'sd1 : -2'sd1;
    assign a1_next    = a1 + bit_value;
    assign a2_next    = a2 + a1_next;
    assign a3_next    = a3 + a2_next;
    assign last       = fast_q ? 7'd31 : 7'd127;

    // the clock generator retimes the chopper as it does sel, so c[n] is registered at the edge
    // that opens analog cycle n - 1: c[0] = +1 in RESET, c[1] in SETTLE, c[count + 2] in RUN,
    // and +1 once the run's last cycle has its value
    assign cycle_ahead = {1'b0, count} + 8'd2;
    assign chop_ahead  = chop_q && ^cycle_ahead[6:0]
                         && (fast_q ? cycle_ahead[7:5] == 3'd0 : !cycle_ahead[7]);

    // the decimator's result is scaled one cycle after the last bit
    always_comb begin
        case ({filt_q, fast_q})
            2'b00:   begin result = 20'(a2); scale = 18'(SCALE_128);      half = 37'sd512;    end
            2'b01:   begin result = 20'(a2); scale = 18'(SCALE_32);       half = 37'sd512;    end
            2'b10:   begin result = a3;      scale = 18'(FILT_SCALE_128); half = 37'sd524288; end
            default: begin result = a3;      scale = 18'(FILT_SCALE_32);  half = 37'sd8192;   end
        endcase
    end

    assign product = result * scale;
    assign sum     = product + half;
    assign rounded = !filt_q ? 24'(sum >>> 10) : fast_q ? 24'(sum >>> 14) : 24'(sum >>> 20);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            start_q <= 1'b0;
            fast_q  <= 1'b0;
            filt_q  <= 1'b0;
            chop_q  <= 1'b0;
            done    <= 1'b0;
            count   <= '0;
            a1      <= '0;
            a2      <= '0;
            a3      <= '0;
            rstl    <= 1'b1;
            sel     <= 1'b0;
            chopper <= 1'b0;
            busy    <= 1'b0;
        end else begin
            start_q <= start;
            sel     <= ~sel;
            done    <= 1'b0;
            rstl    <= 1'b0;
            chopper <= 1'b0;

            if (done)
                busy <= 1'b0;

            if (start_edge) begin
                state  <= RESET;
                fast_q <= fast;
                filt_q <= filt;
                chop_q <= chop;
                busy   <= 1'b1;
                rstl   <= 1'b1;
            end else begin
                case (state)
                    // the integrator waits in reset, so every conversion starts from the same state
                    IDLE: rstl <= 1'b1;

                    // the clock generator retimes the reset by one cycle
                    RESET: state <= SETTLE;

                    // no bit is held into a conversion, so the accumulators start at zero
                    SETTLE: begin
                        a1      <= '0;
                        a2      <= '0;
                        a3      <= '0;
                        count   <= '0;
                        state   <= RUN;
                        chopper <= chop_q;
                    end

                    RUN: begin
                        a1      <= a1_next;
                        a2      <= a2_next;
                        count   <= count + 7'd1;
                        chopper <= chop_ahead;
                        if (filt_q)
                            a3 <= a3_next;
                        if (count == last) begin
                            state <= IDLE;
                            done  <= 1'b1;
                            rstl  <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout <= '0;
            drdy <= 1'b0;
            ovr  <= 1'b0;
        end else begin
            drdy <= done;
            if (done) begin
                if (rounded > 24'sd32767) begin
                    dout <= 16'h7fff;
                    ovr  <= 1'b1;
                end else if (rounded < -24'sd32768) begin
                    dout <= 16'h8000;
                    ovr  <= 1'b1;
                end else begin
                    dout <= rounded[15:0];
                    ovr  <= 1'b0;
                end
            end
        end
    end

endmodule
