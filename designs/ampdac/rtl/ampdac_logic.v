// Digital part of the amplitude DAC. D is registered on the rising edge of CLK, its upper
// nibble is decoded into 15 thermometer lines and its lower nibble passes as the binary
// bits. Two banks of 19 edge-triggered registers take that one word and drive matrices A
// and B: bank A on the rising edge, bank B on the falling edge when INTERP is high (2-fold
// interpolation) and on the rising edge when it is low (a single zero-order hold).
module ampdac_logic (
    input  wire        CLK,
    input  wire        INTERP,
    input  wire [7:0]  D,
    output wire [3:0]  A_B,
    output wire [15:1] A_T,
    output wire [3:0]  B_B,
    output wire [15:1] B_T
);

    // bank clocks
    // Both clocks leave an XOR of one size: B's takes INTERP, A's a tied-low copy, so
    // that the two paths match and INTERP = 1 shifts bank B by the clock's low phase.
    wire low;
    wire clock_a;
    wire clock_b;
    sg13g2_tielo tie_low (.L_LO(low));
    sg13g2_xor2_1 clock_select_a (.A(CLK), .B(low), .X(clock_a));
    sg13g2_xor2_1 clock_select_b (.A(CLK), .B(INTERP), .X(clock_b));

    // input register
    reg [7:0] code;
    always @(posedge clock_a)
        code <= D;

    // thermometer decoder
    wire [15:1] thermometer;
    genvar segment;
    generate
        for (segment = 1; segment < 16; segment = segment + 1) begin : decoder
            assign thermometer[segment] = code[7:4] >= segment;
        end
    endgenerate

    // banks
    reg [18:0] bank_a;
    reg [18:0] bank_b;
    always @(posedge clock_a)
        bank_a <= {thermometer, code[3:0]};
    always @(posedge clock_b)
        bank_b <= {thermometer, code[3:0]};

    assign {A_T, A_B} = bank_a;
    assign {B_T, B_B} = bank_b;

endmodule
