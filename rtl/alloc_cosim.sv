`timescale 1ns / 1ps

// vlnggen reorders scalar ports, so d_cosim sees one vector each way
module alloc_cosim (
    input  logic [3:0] inputs,   // {en, duty, lt, cm}
    output logic [1:0] outputs   // {c2, c1}
);

  alloc core (
      .cm  (inputs[0]),
      .lt  (inputs[1]),
      .duty(inputs[2]),
      .en  (inputs[3]),
      .c1  (outputs[0]),
      .c2  (outputs[1])
  );

endmodule
