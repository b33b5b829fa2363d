// Packs cal_search into one input and one output vector for ngspice d_cosim.
module cal_search_cosim #(
    parameter int W  = 8,
    parameter int W0 = 72
) (
    input  logic [9:0]  inputs,   // clk rst_n start cmp preset_en preset_code[4:0]
    output logic [10:0] outputs   // trim[4:0] sample_a sample_b strobe swap cal_en done
);

  // d_cosim lists a vector's bits from the most significant down, so the
  // instance line reads in the same order as the comments above.

  cal_search #(
      .W (W),
      .W0(W0)
  ) search (
      .clk        (inputs[9]),
      .rst_n      (inputs[8]),
      .start      (inputs[7]),
      .cmp        (inputs[6]),
      .preset_en  (inputs[5]),
      .preset_code(inputs[4:0]),
      .trim       (outputs[10:6]),
      .sample_a   (outputs[5]),
      .sample_b   (outputs[4]),
      .strobe     (outputs[3]),
      .swap       (outputs[2]),
      .cal_en     (outputs[1]),
      .done       (outputs[0])
  );

endmodule
