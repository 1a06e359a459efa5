// atrip_ctrl packed into one input and one output vector for d_cosim
//
// vlnggen orders ports by Verilator's own rules, so the wrapper has one vector
// each way. d_cosim's first node is the vector's most significant bit.
//
// | d_cosim in | din   | signal     |   | d_cosim out | dout    | signal        |
// |------------|-------|------------|---|-------------|---------|---------------|
// | 0          | 20    | clk        |   | 0 to 7      | 29:22   | trim[7:0]     |
// | 1          | 19    | rst_n      |   | 8           | 21      | ramp_rstb     |
// | 2          | 18    | comp       |   | 9           | 20      | ramp_hold     |
// | 3          | 17    | conv       |   | 10          | 19      | rstb_img      |
// | 4          | 16    | hdr        |   | 11          | 18      | txb_img       |
// | 5 to 6     | 15:14 | hdr_tint   |   | 12          | 17      | rstb_ref      |
// | 7          | 13    | g_req      |   | 13          | 16      | rstb_rows     |
// | 8          | 12    | g_auto     |   | 14 to 17    | 15:12   | rd_sel[3:0]   |
// | 9          | 11    | trim_load  |   | 18 to 29    | 11:0    | result[11:0]  |
// | 10         | 10    | early_stop |   |             |         |               |
// | 11 to 12   | 9:8   | result_sel |   |             |         |               |
// | 13 to 20   | 7:0   | trim_in    |   |             |         |               |
//
// The shim that vlnggen links handles at most 32 bits a vector, so the results
// share one 12-bit field chosen by result_sel:
//
// | result_sel | result                                                          |
// |------------|-----------------------------------------------------------------|
// | 0          | code, zero-extended                                             |
// | 1          | cds, sign-extended                                              |
// | 2          | hdr_count, the time count of the last HDR row, 0 unless released |
// | 3          | status: cal_done, busy, ovf, released, early, g_edge, G[5:0]     |

module atrip_cosim (
  input  logic [20:0] din,
  output logic [29:0] dout
);

  logic               ramp_rstb, ramp_hold, rstb_img, txb_img, rstb_ref, rstb_rows;
  logic [7:0]         trim;
  logic [3:0]         rd_sel;
  logic [9:0]         code;
  logic signed [10:0] cds;
  logic [11:0]        hdr_count, status;
  logic               cal_done, busy, ovf;
  logic [11:0]        result;

  atrip_ctrl ctrl (
    .clk        (din[20]),
    .rst_n      (din[19]),
    .comp       (din[18]),
    .conv       (din[17]),
    .hdr        (din[16]),
    .hdr_tint   (din[15:14]),
    .g_req      (din[13]),
    .g_auto     (din[12]),
    .trim_load  (din[11]),
    .early_stop (din[10]),
    .trim_in    (din[7:0]),
    .trim, .ramp_rstb, .ramp_hold, .rstb_img, .txb_img, .rstb_ref, .rstb_rows, .rd_sel,
    .code, .cds, .hdr_count, .status, .cal_done, .busy, .ovf
  );

  always_comb
    case (din[9:8])
      2'd0:    result = {2'b00, code};
      2'd1:    result = {cds[10], cds};
      2'd2:    result = hdr_count;
      default: result = status;
    endcase

  assign dout = {trim, ramp_rstb, ramp_hold, rstb_img, txb_img, rstb_ref, rstb_rows, rd_sel, result};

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
