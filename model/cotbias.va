`include "disciplines.vams"
`include "constants.vams"

module cotbias(VDDA, VSS, TRIM0, TRIM1, TRIM2, TRIM3, OUT0, OUT1, OUT2, OUT3);
    inout VDDA, VSS;
    input TRIM0, TRIM1, TRIM2, TRIM3;
    inout OUT0, OUT1, OUT2, OUT3;
    electrical VDDA, VSS, TRIM0, TRIM1, TRIM2, TRIM3, OUT0, OUT1, OUT2, OUT3;

    // reference point
    parameter real tnom = 27.0;
    parameter real vdda_nominal = 1.8;
    parameter real trim_threshold = 0.9;

    // pnp saturation-current law, vbe0 at ie0 and tnom, with a series resistance
    parameter real vg0 = 1.2;
    parameter real vbe0 = 0.7 from (0:inf);
    parameter real eta = 3.0;
    parameter real emission = 1.0 from (0:inf);
    parameter real ie0 = 7e-6 from (0:inf);
    parameter real emitter_resistance = 0.0;
    parameter real emitter_resistance_tc = 0.0;

    // r1 and r2
    parameter real r1_0 = 50e3 from (0:inf);
    parameter real r1_tc1 = 0.0;
    parameter real r1_tc2 = 0.0;
    parameter real r2_0 = 700e3 from (0:inf);
    parameter real r2_tc1 = 0.0;
    parameter real r2_tc2 = 0.0;

    // core mirror: q1 source against the r1 unit, and the copies into isum
    parameter real mirror_ratio = 1.0 from (0:inf);
    parameter real mirror_ratio_tc = 0.0;
    parameter real ptat_copy = 1.0;
    parameter real ptat_copy_tc = 0.0;
    parameter real ctat_copy = 1.0;
    parameter real ctat_copy_tc = 0.0;

    // amplifier offsets, resistor top minus q1 emitter
    parameter real offset_ptat = 0.0;
    parameter real offset_ptat_tc = 0.0;
    parameter real offset_ctat = 0.0;
    parameter real offset_ctat_tc = 0.0;

    // trim dac, itrim = (dac_base + weighted code) / dac_units * isum
    parameter real dac_base = 30.0;
    parameter real dac_base_tc = 0.0;
    parameter real dac_units = 39.0 from (0:inf);
    parameter real dac_units_tc = 0.0;
    parameter real dac_bit0 = 1.0;
    parameter real dac_bit1 = 2.0;
    parameter real dac_bit2 = 4.0;
    parameter real dac_bit3 = 8.0;

    // output mirror, supply and output-voltage terms
    parameter real out_ratio = 1.0;
    parameter real out_ratio_tc = 0.0;
    parameter real out_slope = 0.0;
    parameter real out_slope_tc = 0.0;
    parameter real out_reference = 0.7;
    parameter real supply_slope = 0.0;

    real temp, t0, delta, vt;
    real r1, r2, rs, ratio, ip, vbe1, ic, isum;
    real code, itrim, iout, slope;

    analog begin
        temp = $temperature;
        t0 = tnom + `P_CELSIUS0;
        delta = temp - t0;
        vt = `P_K * temp / `P_Q;

        // ptat and ctat currents
        r1 = r1_0 * (1 + r1_tc1 * delta + r1_tc2 * delta * delta);
        r2 = r2_0 * (1 + r2_tc1 * delta + r2_tc2 * delta * delta);
        rs = emitter_resistance * (1 + emitter_resistance_tc * delta);
        ratio = mirror_ratio + mirror_ratio_tc * delta;

        // ip r1 = vbe1(7 ratio ip) - vbe2(ip) + offset, solved for ip
        ip = (emission * vt * ln(7 * ratio) + offset_ptat + offset_ptat_tc * delta) / (r1 - (7 * ratio - 1) * rs);
        vbe1 = vg0 - (vg0 - vbe0) * temp / t0 - eta * vt * ln(temp / t0)
            + emission * vt * ln(7 * ratio * ip / ie0) + 7 * ratio * ip * rs;
        ic = (vbe1 + offset_ctat + offset_ctat_tc * delta) / r2;

        // sum and trim
        isum = (ptat_copy + ptat_copy_tc * delta) * ip + (ctat_copy + ctat_copy_tc * delta) * ic;
        code = (V(TRIM0, VSS) > trim_threshold ? dac_bit0 : 0) + (V(TRIM1, VSS) > trim_threshold ? dac_bit1 : 0)
            + (V(TRIM2, VSS) > trim_threshold ? dac_bit2 : 0) + (V(TRIM3, VSS) > trim_threshold ? dac_bit3 : 0);
        itrim = (dac_base + dac_base_tc * delta + code) / (dac_units + dac_units_tc * delta) * isum;

        // outputs
        iout = itrim * (out_ratio + out_ratio_tc * delta) * (1 + supply_slope * (V(VDDA, VSS) - vdda_nominal));
        slope = out_slope + out_slope_tc * delta;
        I(VDDA, OUT0) <+ iout * (1 + slope * (V(OUT0, VSS) - out_reference));
        I(VDDA, OUT1) <+ iout * (1 + slope * (V(OUT1, VSS) - out_reference));
        I(VDDA, OUT2) <+ iout * (1 + slope * (V(OUT2, VSS) - out_reference));
        I(VDDA, OUT3) <+ iout * (1 + slope * (V(OUT3, VSS) - out_reference));
    end
endmodule
