// Deliberate test input: a module header with a four-bit fine search
module fine_case #(
  parameter int SPAN_TARGET = 256,
  parameter int FINE_BITS   = 4
) ();
endmodule
