// BOBRA counter for d_cosim

// vlnggen lists the ports of the top module in an order of its own, so the counter's ports are
// gathered into one input vector and one output vector. d_cosim takes each vector from its most
// significant bit, so the instance lists clock, reset_n, wake, range_high and then count_low
// and count_high, each from bit 7 down.
module bobra_counter_cosim (
  input  logic [3:0]  inputs,
  output logic [15:0] outputs
);

  bobra_counter counter (
    .clock      (inputs[3]),
    .reset_n    (inputs[2]),
    .wake       (inputs[1]),
    .range_high (inputs[0]),
    .count_low  (outputs[15:8]),
    .count_high (outputs[7:0])
  );

endmodule
