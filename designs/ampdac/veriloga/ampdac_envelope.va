// Envelope model of the amplitude DAC ampdac, for system simulation in its place.
// D is registered on the rising edge of CLK. Bank A takes that word on the next rising
// edge, and bank B on the rising edge of CLK xor INTERP, as the logic clocks them. Each
// bank's current comes from a table characterised on the extracted core at tt, and OUT
// sinks their sum after a first-order settling of time constant tau.
`include "disciplines.vams"

// The registers hold their bits on internal nodes, not in variables: OpenVAF as installed
// runs an event's statements at every evaluation, and variables set there did not hold
// their values from one time point to the next.
// A bit is a master latch, open while its clock is low, and a slave latch, open while it
// is high, each a node at 0 or 1 V held on a capacitor.
`define FLIP_FLOP(master, slave, data, master_open, slave_open) \
    I(master) <+ ddt(hold * V(master)) + gate * (master_open) * (V(master) - (data)) + leak * V(master); \
    I(slave) <+ ddt(hold * V(slave)) + gate * (slave_open) * (V(slave) - V(master)) + leak * V(slave);

`define REGISTER_BIT(bit, pin) \
    data = 0.5 * (1 + tanh((V(pin, VSS) - 0.5 * supply) / edge_width)); \
    `FLIP_FLOP(code_master[bit], code_slave[bit], data, master_open_a, slave_open_a) \
    `FLIP_FLOP(a_master[bit], a_slave[bit], V(code_slave[bit]), master_open_a, slave_open_a) \
    `FLIP_FLOP(b_master[bit], b_slave[bit], V(code_slave[bit]), master_open_b, slave_open_b) \
    if (V(pin, VSS) > 0.5 * supply) word = word + (1 << bit); \
    if (V(a_slave[bit]) > 0.5) bank_a = bank_a + (1 << bit); \
    if (V(b_slave[bit]) > 0.5) bank_b = bank_b + (1 << bit);

// D7 to D0 are the block's bus D[7:0], most significant bit first: OpenVAF lists a vector
// port's bits from index 0 whatever its declared range.
module ampdac_envelope(OUT, RF, VDD, VSS, CLK, D7, D6, D5, D4, D3, D2, D1, D0, INTERP);
    output OUT;
    inout VDD, VSS;
    input RF, CLK, INTERP, D7, D6, D5, D4, D3, D2, D1, D0;
    electrical CLK, INTERP, OUT, RF, VDD, VSS, D7, D6, D5, D4, D3, D2, D1, D0;
    electrical [7:0] code_master, code_slave, a_master, a_slave, b_master, b_slave;
    electrical settled;

    // 1.843 ns to 0.5 LSB of a full-scale step (settle bench, tt, 1.08 V) over ln(510)
    parameter real tau = 0.296e-9 from (0:inf);

    // latches open in 1 ps; a closed one drifts by 0.1 % in 1 us
    parameter real hold = 1e-15 from (0:inf);
    parameter real gate = 1e-3 from (0:inf);
    parameter real leak = 1e-12 from (0:inf);
    // voltage over which a clock or an input switches
    parameter real edge_width = 0.02 from (0:inf);

    integer word, bank_a, bank_b;
    real supply, data, interp_level, clock_a, clock_b;
    real master_open_a, slave_open_a, master_open_b, slave_open_b, target_ma;

    `include "ampdac_envelope_table.vams"

    analog begin
        supply = V(VDD, VSS);

        // bank clocks: B's is CLK inverted while INTERP is high
        clock_a = V(CLK, VSS);
        interp_level = 0.5 * (1 + tanh((V(INTERP, VSS) - 0.5 * supply) / edge_width));
        clock_b = clock_a + interp_level * (supply - 2 * clock_a);

        // a master closes before its slave opens
        master_open_a = 0.5 * (1 - tanh((clock_a - 0.4 * supply) / edge_width));
        slave_open_a = 0.5 * (1 + tanh((clock_a - 0.6 * supply) / edge_width));
        master_open_b = 0.5 * (1 - tanh((clock_b - 0.4 * supply) / edge_width));
        slave_open_b = 0.5 * (1 + tanh((clock_b - 0.6 * supply) / edge_width));

        // input register and banks
        word = 0;
        bank_a = 0;
        bank_b = 0;
        `REGISTER_BIT(0, D0)
        `REGISTER_BIT(1, D1)
        `REGISTER_BIT(2, D2)
        `REGISTER_BIT(3, D3)
        `REGISTER_BIT(4, D4)
        `REGISTER_BIT(5, D5)
        `REGISTER_BIT(6, D6)
        `REGISTER_BIT(7, D7)

        // A .op or .dc holds no clock edge, so there both banks show the code on D.
        if (analysis("dc"))
            target_ma = (bank_a_ua(word) + bank_b_ua(word)) / 1000;
        else
            target_ma = (bank_a_ua(bank_a) + bank_b_ua(bank_b)) / 1000;

        // output current, in mA on node settled
        I(settled) <+ V(settled) - target_ma;
        I(settled) <+ ddt(tau * V(settled));
        I(OUT, VSS) <+ V(settled) / 1000;
    end
endmodule
