`timescale 1ps/1ps

// defaults: the model bench's parameter set at tt_1p20V_27C on commit d24f972
module intvtc_model #(
    // ramp pair
    parameter real vref_v = 0.25,
    parameter real cross_ps = 2543.7,
    parameter real ramp_ps_per_mv = 10.149,
    parameter real bow_p_ps_per_mv2 = -6.67e-5,
    parameter real bow_n_ps_per_mv2 = 6.67e-5,
    parameter real cubic_ps_per_mv3 = -2.52e-6,

    // comparators
    parameter real delay_ps = 933.0,
    parameter real delay_slope_p_ps_per_mv = -0.0490,
    parameter real delay_slope_n_ps_per_mv = -0.0125,
    parameter real delay_curve_p_ps_per_mv2 = -2.34e-4,
    parameter real delay_curve_n_ps_per_mv2 = -2.68e-4,

    // trim divider, lift of each group in mV of ramp travel
    parameter real trim_bit0_mv = 2.887,
    parameter real trim_bit1_mv = 5.763,
    parameter real trim_bit2_mv = 11.389,
    parameter real trim_bit3_mv = 22.671,
    parameter real trim_bit4_mv = 44.994,
    parameter real trim_half_mv = 0.952,
    parameter real trim_p_mv = 43.852,

    // line
    parameter real tau_ps = 85.46,
    parameter real zero_position = 23.19,
    parameter real settle_ps = 2561.0,

    // offset and noise
    parameter real offset_default_mv = 2.58,
    parameter real noise_uv = 682.6,
    parameter integer seed = 1,

    parameter real step_ps = 10.0
) (
    input  real         vinp,
    input  real         vinn,
    input  real         frcp,
    input  real         frcn,
    input  logic [1:0]  tmode,
    input  logic [4:0]  trim,
    input  logic        clk,
    output logic [62:0] code,
    output logic        first
);

    // null input at the midpoint of trim codes 15 and 16, as offset.untrimmed_mv
    real offset_mv = offset_default_mv;

    integer noise_seed = seed;
    integer edges = 0;
    integer late_conversions = 0;

    initial begin
        code = '0;
        first = 1'b0;
        $display("intvtc_model: input-referred noise %.1f uV rms, a .noise estimate", noise_uv);
    end

    // input of each side against vref, in mV
    function automatic real side_input(input logic positive, input logic [1:0] mode);
        real level;
        case (mode)
            2'b01: level = vref_v;
            2'b10: level = positive ? frcp : frcn;
            default: level = positive ? vinp : vinn;
        endcase
        return (level - vref_v) * 1000.0;
    endfunction

    // core N's lift against core P's fixed 15 units and half unit
    function automatic real lift_difference(input logic [4:0] code_bits, input logic [1:0] mode);
        real lift;
        lift = (code_bits[0] ? trim_bit0_mv : 0.0) + (code_bits[1] ? trim_bit1_mv : 0.0)
             + (code_bits[2] ? trim_bit2_mv : 0.0) + (code_bits[3] ? trim_bit3_mv : 0.0)
             + (code_bits[4] ? trim_bit4_mv : 0.0);
        if (mode == 2'b01)
            lift = lift + trim_half_mv;
        return lift - trim_p_mv;
    endfunction

    // ramp crossing time from the edge for a static input, travel in mV from zero-input travel
    function automatic real crossing(input real travel, input real bow);
        return cross_ps + ramp_ps_per_mv * travel + bow * travel * travel
             + cubic_ps_per_mv3 * travel * travel * travel;
    endfunction

    function automatic real comparator_delay(input real level, input real slope, input real curve);
        return delay_ps + slope * level + curve * level * level;
    endfunction

    // half of the differential noise on each side, in mV
    function automatic real draw_noise();
        return noise_uv / 1000.0 / $sqrt(2.0) * $dist_normal(noise_seed, 0, 1000000) / 1000000.0;
    endfunction

    function automatic logic [62:0] thermometer(input integer count);
        logic [62:0] bits;
        for (int k = 0; k < 63; k++)
            bits[k] = (k < count);
        return bits;
    endfunction

    task automatic convert(input logic [4:0] code_bits, input logic [1:0] mode);
        real elapsed, lift_n, noise_p, noise_n;
        real level_p, level_n, last_p, last_n, gap_p, gap_n, last_gap_p, last_gap_n;
        real fire_p, fire_n, fraction, position;
        logic found_p, found_n;
        integer count, started;

        started = edges;
        noise_p = draw_noise();
        noise_n = draw_noise();
        lift_n = lift_difference(code_bits, mode);
        found_p = 1'b0;
        found_n = 1'b0;
        elapsed = 0.0;
        last_gap_p = 1.0;
        last_gap_n = 1.0;
        last_p = 0.0;
        last_n = 0.0;

        // follow both inputs until each ramp has met its own
        while (!(found_p && found_n) && elapsed < 4.0 * cross_ps) begin
            level_p = side_input(1'b1, mode) - offset_mv / 2.0 + noise_p;
            level_n = side_input(1'b0, mode) + offset_mv / 2.0 + noise_n;
            gap_p = crossing(level_p, bow_p_ps_per_mv2) - elapsed;
            gap_n = crossing(level_n - lift_n, bow_n_ps_per_mv2) - elapsed;

            if (!found_p && gap_p <= 0.0) begin
                fraction = (elapsed > 0.0) ? last_gap_p / (last_gap_p - gap_p) : 1.0;
                level_p = last_p + fraction * (level_p - last_p);
                fire_p = elapsed - step_ps * (1.0 - fraction)
                       + comparator_delay(level_p, delay_slope_p_ps_per_mv, delay_curve_p_ps_per_mv2);
                found_p = 1'b1;
            end
            if (!found_n && gap_n <= 0.0) begin
                fraction = (elapsed > 0.0) ? last_gap_n / (last_gap_n - gap_n) : 1.0;
                level_n = last_n + fraction * (level_n - last_n);
                fire_n = elapsed - step_ps * (1.0 - fraction)
                       + comparator_delay(level_n, delay_slope_n_ps_per_mv, delay_curve_n_ps_per_mv2);
                found_n = 1'b1;
            end

            last_gap_p = gap_p;
            last_gap_n = gap_n;
            last_p = level_p;
            last_n = level_n;
            #(step_ps);
            elapsed = elapsed + step_ps;
        end
        if (!(found_p && found_n)) begin
            $display("intvtc_model: a ramp never met its input at %0t", $time);
            fire_p = elapsed;
            fire_n = elapsed;
        end

        // line count when core P's replica clocks the samplers
        position = zero_position + (fire_p - fire_n) / tau_ps;
        count = (position <= 0.0) ? 0 : (position >= 63.0) ? 63 : $rtoi(position);

        // settled outputs, read by the next rising edge only if they are in time
        if (fire_p + settle_ps > elapsed)
            #(fire_p + settle_ps - elapsed);
        if (edges > started)
            late_conversions = late_conversions + 1;
        code <= thermometer(count);
        first <= (fire_p < fire_n);
    endtask

    // one conversion a rising edge, one noise draw a side
    always @(posedge clk) begin
        edges = edges + 1;
        fork
            convert(trim, tmode);
        join_none
    end

endmodule
