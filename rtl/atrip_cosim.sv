// atrip_ctrl packed into one input and one output vector for d_cosim
//
// vlnggen orders ports by Verilator's own rules, so the wrapper has one vector
// each way. d_cosim's first node is the vector's most significant bit.
//
// | d_cosim in | din   | signal     |   | d_cosim out | dout    | signal        |
// |------------|-------|------------|---|-------------|---------|---------------|
// | 0          | 28    | clk        |   | 0 to 7      | 29:22   | trim[7:0]     |
// | 1          | 27    | rst_n      |   | 8           | 21      | ramp_rstb     |
// | 2          | 26    | comp       |   | 9           | 20      | ramp_hold     |
// | 3          | 25    | conv       |   | 10          | 19      | rstb_img      |
// | 4          | 24    | hdr        |   | 11          | 18      | txb_img       |
// | 5 to 6     | 23:22 | hdr_tint   |   | 12          | 17      | rstb_ref      |
// | 7          | 21    | g_req      |   | 13          | 16      | rstb_rows     |
// | 8          | 20    | g_auto     |   | 14 to 17    | 15:12   | rd_sel[3:0]   |
// | 9          | 19    | trim_load  |   | 18 to 29    | 11:0    | result[11:0]  |
// | 10         | 18    | early_stop |   |             |         |               |
// | 11         | 17    | g_load     |   |             |         |               |
// | 12 to 14   | 16:14 | result_sel |   |             |         |               |
// | 15 to 20   | 13:8  | g_in       |   |             |         |               |
// | 21 to 28   | 7:0   | trim_in    |   |             |         |               |
//
// The shim that vlnggen links handles at most 32 bits a vector, so the results
// share one 12-bit field chosen by result_sel:
//
// | result_sel | result                                                           |
// |------------|------------------------------------------------------------------|
// | 0          | code, zero-extended                                              |
// | 1          | cds, sign-extended                                               |
// | 2          | hdr_count, the time count of the last HDR row, 0 unless released |
// | 3          | status: cal_done, busy, ovf, released, early, g_edge, G[5:0]      |
// | 4          | G_L of the last G measurement, sign-extended                     |
// | 5          | k_L - k'' of the last G measurement, sign-extended               |
// | 6          | R of the last HDR row, as its flag chose it, zero-extended       |
// | 7          | S of the last HDR row, zero-extended                             |

module atrip_cosim (
  input  logic [28:0] din,
  output logic [29:0] dout
);

  logic               ramp_rstb, ramp_hold, rstb_img, txb_img, rstb_ref, rstb_rows;
  logic [7:0]         trim;
  logic [3:0]         rd_sel;
  logic [9:0]         code;
  logic signed [10:0] cds;
  logic [11:0]        hdr_count, status;
  logic [9:0]         hdr_reset, hdr_signal;
  logic signed [7:0]  g_low;
  logic signed [10:0] g_droop;
  logic               cal_done, busy, ovf;
  logic [11:0]        result;

  atrip_ctrl ctrl (
    .clk        (din[28]),
    .rst_n      (din[27]),
    .comp       (din[26]),
    .conv       (din[25]),
    .hdr        (din[24]),
    .hdr_tint   (din[23:22]),
    .g_req      (din[21]),
    .g_auto     (din[20]),
    .trim_load  (din[19]),
    .early_stop (din[18]),
    .g_load     (din[17]),
    .g_in       (din[13:8]),
    .trim_in    (din[7:0]),
    .trim, .ramp_rstb, .ramp_hold, .rstb_img, .txb_img, .rstb_ref, .rstb_rows, .rd_sel,
    .code, .cds, .hdr_count, .hdr_reset, .hdr_signal, .g_low, .g_droop, .status, .cal_done, .busy, .ovf
  );

  always_comb
    case (din[16:14])
      3'd0:    result = {2'b00, code};
      3'd1:    result = {cds[10], cds};
      3'd2:    result = hdr_count;
      3'd3:    result = status;
      3'd4:    result = 12'(g_low);
      3'd5:    result = {g_droop[10], g_droop};
      3'd6:    result = {2'b00, hdr_reset};
      default: result = {2'b00, hdr_signal};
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
