// Murdac noise shaper model

module murdac_shaper #(
    // Take the other adjacent main level when the nearest would clip the correction code
    parameter bit RANGE_AWARE = 1'b1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        x,
    output logic [5:0] m,
    output logic [6:0] d,
    output real        e,
    output real        s
);

    `include "murdac_ntf.svh"

    localparam int M_TOP = 32;
    localparam int D_TOP = 127;
    localparam real ERROR_LIMIT = 1.0 / 16.0;
    localparam real CARRY_LIMIT = 2.0 / 16.0;

    // Quantizer error and feedback history
    real q1, q2, q3;
    real v1, v2, v3;
    real carry;

    // Statistics
    int  clipped;
    int  overloaded;
    real peak_s;

    real v, u, y, q, e_next, s_next;
    real q_fed, excess, carry_next, dropped;
    real main_level, s_near, s_other;
    int  m_near, m_other, d_near, m_next, d_level, d_next;
    bit  take_other;

    function automatic int round_half_up(input real level);
        return int'($floor(level + 0.5));
    endfunction

    function automatic int clamp(input int code, input int top);
        return code < 0 ? 0 : (code > top ? top : code);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Icarus warns on real variables in always_comb and always_ff, so the
    // equations are continuous assignments and the registers a plain always.
    // The generator guarantees B0 = A0 = 1, so NTF - 1 has no direct term.

    // Filter q through NTF - 1
    assign v = (NTF_B1 - NTF_A1) * q1 + (NTF_B2 - NTF_A2) * q2 + (NTF_B3 - NTF_A3) * q3
               - NTF_A1 * v1 - NTF_A2 * v2 - NTF_A3 * v3;
    assign u = x + v - carry;

    // Quantize to 33 levels
    assign main_level = 16.0 * u + 16.0;
    assign m_near = clamp(round_half_up(main_level), M_TOP);

    // Keep the integral in range with the other adjacent level
    assign m_other = clamp(main_level < m_near ? m_near - 1 : m_near + 1, M_TOP);
    assign s_near = s + (m_near - 16) - 16.0 * x;
    assign s_other = s + (m_other - 16) - 16.0 * x;
    assign d_near = round_half_up(64.0 * s_near + 63.5);
    assign take_other = RANGE_AWARE && (d_near < 0 || d_near > D_TOP)
                        && magnitude(s_other) < magnitude(s_near);
    assign m_next = take_other ? m_other : m_near;
    assign y = (m_next - 16) / 16.0;
    assign q = y - u;

    // Saturate the error fed back through NTF - 1
    // Near full scale the quantizer saturates, its error grows past any bound and
    // the third-order loop winds up. Only the error's normal range goes through
    // NTF - 1, which is 1 LSB once the other adjacent level is taken.
    assign q_fed = q > ERROR_LIMIT ? ERROR_LIMIT : (q < -ERROR_LIMIT ? -ERROR_LIMIT : q);

    // Carry the excess into the next sample
    // The excess is shaped by 1 - z^-1 instead, so the correction path absorbs it
    // at 0 dBFS. Excess beyond 2 LSB is dropped from the integral, because the
    // output clips there and the correction range could never repay it. The
    // integral then stays within 6.03 LSB for any input (4.03 from the fed-back
    // error through NTF / (1 - 1/z), 2 from the carry). Every term is exactly
    // zero while the quantizer error stays within 1 LSB, as in normal operation.
    assign excess = q - q_fed;
    assign carry_next = excess > CARRY_LIMIT ? CARRY_LIMIT : (excess < -CARRY_LIMIT ? -CARRY_LIMIT : excess);
    assign dropped = 16.0 * (excess - carry_next);

    // Integrate the shaper error in main LSB
    assign e_next = 16.0 * (y - x);
    assign s_next = s + e_next - dropped;

    // Quantize the integral to 7 bits
    assign d_level = round_half_up(64.0 * s_next + 63.5);
    assign d_next = clamp(d_level, D_TOP);

    // Register the loop state
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q1 <= 0.0;
            q2 <= 0.0;
            q3 <= 0.0;
            v1 <= 0.0;
            v2 <= 0.0;
            v3 <= 0.0;
            carry <= 0.0;
            m <= 6'd16;
            d <= 7'd64;
            e <= 0.0;
            s <= 0.0;
            clipped <= 0;
            overloaded <= 0;
            peak_s <= 0.0;
        end else begin
            q1 <= q_fed;
            q2 <= q1;
            q3 <= q2;
            v1 <= v;
            v2 <= v1;
            v3 <= v2;
            carry <= carry_next;
            m <= m_next[5:0];
            d <= d_next[6:0];
            e <= e_next;
            s <= s_next;
            if (d_next != d_level) clipped <= clipped + 1;
            if (dropped != 0.0) overloaded <= overloaded + 1;
            if (magnitude(s_next) > peak_s) peak_s <= magnitude(s_next);
        end
    end

endmodule
