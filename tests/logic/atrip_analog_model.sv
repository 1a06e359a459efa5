// Behavioural column, ramp and pixels for the logic testbenches

`timescale 1ns/1ps

module atrip_analog_model (
  input  logic       ramp_rstb,
  input  logic       rstb_img,
  input  logic       txb_img,
  input  logic       rstb_ref,
  input  logic       rstb_rows,
  input  logic [3:0] rd_sel,
  input  logic [7:0] trim,
  output logic       comp
);

  // Bench levels (V)
  localparam real VSTART = 2.45;
  localparam real VRST   = 2.3;
  localparam real VREFH  = 2.3;
  localparam real VREFL  = 2.044;

  // A parked FD stops near 1.15 V because the PMOS reset cannot pull it
  // lower, and the other rows of the array act like one pixel at 1.45 V.
  // A bench can set the rows apart for when they are held in reset with RD
  // at VSS and for when they float, as at the slow, cold, 3.6 V crossing.
  localparam real FD_FLOOR = 1.15;
  real rows_held  = 1.45;
  real rows_float = 1.45;

  // 20 mV/us at trim 192 and unit gain, in V/ns
  localparam real SLOPE_NOMINAL = 20.0e-6;

  // Odd delay keeps comp edges off the clock edges
  localparam real COMP_DELAY_NS = 20.3;

  real gain  = 1.0;
  real photo = 0.0;

  // A faulty image pixel can reset below the window
  real reset_offset = 0.0;

  real rd_level   = 0.0;
  real fd_img     = FD_FLOOR;
  real fd_ref     = FD_FLOOR;
  real ramp_start = 0.0;
  real ramp       = VSTART;
  real level;

  initial comp = 1'b1;

  function automatic real max2(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // RD keeps its last level while the mux is off
  always @(rd_sel) begin
    case (rd_sel)
      4'b0001: rd_level = VRST;
      4'b0010: rd_level = VREFH;
      4'b0100: rd_level = VREFL;
      4'b1000: rd_level = 0.0;
      default: ;
    endcase
  end

  // Transfer moves the exposure's signal onto the image FD
  always @(negedge txb_img)
    if (rstb_img === 1'b1)
      fd_img = fd_img - photo;

  always @(posedge ramp_rstb)
    ramp_start = $realtime;

  always #1 begin
    if (rstb_ref === 1'b0) fd_ref = max2(rd_level, FD_FLOOR);
    if (rstb_img === 1'b0) fd_img = max2(rd_level, FD_FLOOR) + reset_offset;

    if (ramp_rstb === 1'b1)
      ramp = VSTART - SLOPE_NOMINAL * trim / 192.0 * gain * ($realtime - ramp_start);
    else
      ramp = VSTART;

    level = max2(max2(fd_img, fd_ref), rstb_rows === 1'b0 && rd_level == 0.0 ? rows_held : rows_float);
    comp <= #(COMP_DELAY_NS) (ramp > level);
  end

endmodule
