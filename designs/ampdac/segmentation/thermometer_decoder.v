// Thermometer decoder of the segmentation study: line k is high while code >= k, as in
// ampdac_logic's decoder, for any number of thermometer bits from 1 to 8.
module thermometer_decoder #(
    parameter BITS = 4
) (
    input  wire [BITS-1:0]          code,
    output wire [(1 << BITS) - 1:1] thermometer
);

    genvar segment;
    generate
        for (segment = 1; segment < (1 << BITS); segment = segment + 1) begin : decoder
            assign thermometer[segment] = code >= segment;
        end
    endgenerate

endmodule
