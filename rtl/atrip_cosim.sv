// atrip_ctrl packed into one input and one output vector for d_cosim
//
// vlnggen orders ports by Verilator's own rules, so the wrapper has one vector
// each way. d_cosim's first node is the vector's most significant bit.
//
// | d_cosim in | din  | signal     |   | d_cosim out | dout    | signal        |
// |------------|------|------------|---|-------------|---------|---------------|
// | 0          | 14   | clk        |   | 0 to 7      | 30:23   | trim[7:0]     |
// | 1          | 13   | rst_n      |   | 8           | 22      | ramp_rstb     |
// | 2          | 12   | comp       |   | 9           | 21      | rstb_img      |
// | 3          | 11   | conv       |   | 10          | 20      | txb_img       |
// | 4          | 10   | trim_load  |   | 11          | 19      | rstb_ref      |
// | 5          | 9    | early_stop |   | 12          | 18      | rstb_rows     |
// | 6          | 8    | show_code  |   | 13 to 16    | 17:14   | rd_sel[3:0]   |
// | 7 to 14    | 7:0  | trim_in    |   | 17          | 13      | cal_done      |
// |            |      |            |   | 18          | 12      | busy          |
// |            |      |            |   | 19          | 11      | ovf           |
// |            |      |            |   | 20 to 30    | 10:0    | cds or code   |
//
// The shim that vlnggen links handles at most 32 bits a vector, so code and
// cds share the last field: cds when show_code is low, code (zero-extended)
// when it is high.

module atrip_cosim (
  input  logic [14:0] din,
  output logic [30:0] dout
);

  logic               show_code;
  logic [7:0]         trim;
  logic               ramp_rstb, rstb_img, txb_img, rstb_ref, rstb_rows;
  logic [3:0]         rd_sel;
  logic [9:0]         code;
  logic signed [10:0] cds;
  logic               cal_done, busy, ovf;

  atrip_ctrl ctrl (
    .clk        (din[14]),
    .rst_n      (din[13]),
    .comp       (din[12]),
    .conv       (din[11]),
    .trim_load  (din[10]),
    .early_stop (din[9]),
    .trim_in    (din[7:0]),
    .trim, .ramp_rstb, .rstb_img, .txb_img, .rstb_ref, .rstb_rows, .rd_sel,
    .code, .cds, .cal_done, .busy, .ovf
  );

  assign show_code = din[8];
  assign dout = {trim, ramp_rstb, rstb_img, txb_img, rstb_ref, rstb_rows, rd_sel, cal_done, busy, ovf,
                 show_code ? {1'b0, code} : cds};

`ifdef VERILATOR
  // d_cosim hands no arguments to the Verilated model, so the random register
  // start is set here. The member is built before the model resets its
  // variables, and ATRIP_SEED fixes the draw.
`systemc_header
#ifndef ATRIP_SEED
#define ATRIP_SEED 1
#endif
struct AtripRandomStart {
    AtripRandomStart() {
        Verilated::threadContextp()->randReset(2);
        Verilated::threadContextp()->randSeed(ATRIP_SEED);
    }
};
`systemc_interface
    AtripRandomStart random_start;
`verilog
`endif

endmodule
