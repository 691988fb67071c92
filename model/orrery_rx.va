// orrery-downmix receiver model, one baseband path: LNA, commutating mixer, baseband pole, trim DAC
// and comparator
`include "constants.vams"
`include "disciplines.vams"

module orrery_rx(rf, lop, lon, bbp, bbn, d5, d4, d3, d2, d1, d0, swap, dout, vdd, vss);
    inout rf, lop, lon, bbp, bbn, d5, d4, d3, d2, d1, d0, swap, dout, vdd, vss;
    electrical rf, lop, lon, bbp, bbn, d5, d4, d3, d2, d1, d0, swap, dout, vdd, vss;
    electrical baseband;

    // input match; the I/Q pair is two instances on one port, and only one of them terminates it
    (*type="instance"*) parameter real input_resistance = 50 from (0:inf);
    (*type="instance"*) parameter integer terminates_port = 1 from [0:1];

    // LNA, port voltage to drain: gain * (v + lna_cubic * v^3)
    (*type="instance"*) parameter real lna_gain = 8 from (0:inf);
    (*type="instance"*) parameter real lna_cubic = 0;

    // mixer, drain to zero-IF baseband: mixer_gain * (v + mixer_cubic * v^3), commutated
    (*type="instance"*) parameter real mixer_gain = 1 from (0:inf);
    (*type="instance"*) parameter real mixer_cubic = 0;
    (*type="instance"*) parameter real lo_width = 0.01 from (0:inf);

    // baseband
    (*type="instance"*) parameter real pole_frequency = 150e6 from (0:inf);
    (*type="instance"*) parameter real common_mode_ratio = 0.3 from (0:1);

    // offset: offset at code 32, LO-on differential resistance and each bit's DC current
    (*type="instance"*) parameter real offset_code32 = 0;
    (*type="instance"*) parameter real rdm = 300 from (0:inf);
    (*type="instance"*) parameter real weight0 = 5e-6;
    (*type="instance"*) parameter real weight1 = 10e-6;
    (*type="instance"*) parameter real weight2 = 20e-6;
    (*type="instance"*) parameter real weight3 = 40e-6;
    (*type="instance"*) parameter real weight4 = 80e-6;
    (*type="instance"*) parameter real weight5 = 160e-6;

    // comparator thresholds in input difference, SWAP low and high
    (*type="instance"*) parameter real threshold_plain = 0;
    (*type="instance"*) parameter real threshold_swapped = 0;
    (*type="instance"*) parameter real comparator_width = 20e-6 from (0:inf);
    (*type="instance"*) parameter real logic_width = 0.02 from (0:inf);

    real supply, half, port, drain, mixed, commutation, offset, target, difference, swapped, argument;
    real bit0, bit1, bit2, bit3, bit4, bit5;

    analog begin
        supply = V(vdd, vss);
        half = 0.5 * supply;

        // LNA
        I(rf, vss) <+ terminates_port * V(rf, vss) / input_resistance;
        port = V(rf, vss);
        drain = lna_gain * (port + lna_cubic * port * port * port);

        // Mixer. A square-wave LO of +-1 gives (2 / pi) of the tone's amplitude at zero IF, so the
        // product is scaled by pi / 2 to make mixer_gain the zero-IF gain.
        commutation = tanh(V(lop, lon) / lo_width);
        mixed = `M_PI / 2 * mixer_gain * (drain + mixer_cubic * drain * drain * drain) * commutation;

        // trim bits and offset
        bit0 = 0.5 * (1 + tanh((V(d0, vss) - half) / logic_width));
        bit1 = 0.5 * (1 + tanh((V(d1, vss) - half) / logic_width));
        bit2 = 0.5 * (1 + tanh((V(d2, vss) - half) / logic_width));
        bit3 = 0.5 * (1 + tanh((V(d3, vss) - half) / logic_width));
        bit4 = 0.5 * (1 + tanh((V(d4, vss) - half) / logic_width));
        bit5 = 0.5 * (1 + tanh((V(d5, vss) - half) / logic_width));
        offset = offset_code32 + 2 * rdm * (weight0 * bit0 + weight1 * bit1 + weight2 * bit2
            + weight3 * bit3 + weight4 * bit4 + weight5 * (bit5 - 1));
        target = mixed + offset;

        // baseband pole on an internal node
        I(baseband) <+ V(baseband) - target;
        I(baseband) <+ ddt(V(baseband) / (2 * `M_PI * pole_frequency));
        V(bbp, vss) <+ common_mode_ratio * supply + 0.5 * V(baseband);
        V(bbn, vss) <+ common_mode_ratio * supply - 0.5 * V(baseband);

        // comparator: DOUT is high when the input is above the threshold of its SWAP state
        difference = V(bbp, bbn);
        swapped = 0.5 * (1 + tanh((V(swap, vss) - half) / logic_width));
        argument = (1 - swapped) * (difference - threshold_plain) + swapped * (threshold_swapped - difference);
        V(dout, vss) <+ half * (1 + tanh(argument / comparator_width));
    end
endmodule
