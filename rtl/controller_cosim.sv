`timescale 1ns / 1ps

// d_cosim hands bit 0 of each vector to the leftmost bit of the Verilog port,
// so ascending ranges keep the indices equal to the subcircuit pin order.
module controller_cosim (
    input  wire [0:24] inputs,
    output wire [0:27] outputs
);

  wire [3:0]  addr, a;
  wire [15:0] din, d;
  wire        clamp, iso, header_n;

  genvar bit_index;
  for (bit_index = 0; bit_index < 4; bit_index++) begin : address_bits
    assign addr[bit_index]    = inputs[4 + bit_index];
    assign outputs[bit_index] = a[bit_index];
  end
  for (bit_index = 0; bit_index < 16; bit_index++) begin : data_bits
    assign din[bit_index]         = inputs[8 + bit_index];
    assign outputs[7 + bit_index] = d[bit_index];
  end

  controller core (
      .clk     (inputs[0]),
      .reset_n (inputs[1]),
      .en      (inputs[2]),
      .we      (inputs[3]),
      .addr    (addr),
      .din     (din),
      .sleep   (inputs[24]),
      .a       (a),
      .wl_en   (outputs[4]),
      .pre_n   (outputs[5]),
      .wr      (outputs[6]),
      .d       (d),
      .sae_go  (outputs[23]),
      .clamp   (clamp),
      .iso     (iso),
      .header_n(header_n),
      .ready   (outputs[27])
  );

  // d_cosim holds every output at 0 until its delay has passed, which would
  // open the header and drop the clamps at time zero. the bits that reset to 1
  // therefore cross inverted, and the subcircuit inverts them back.
  assign outputs[24] = ~clamp;
  assign outputs[25] = ~iso;
  assign outputs[26] = ~header_n;

endmodule
