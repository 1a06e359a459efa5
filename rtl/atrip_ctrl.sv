// atrip column sequencer, counter and trim search
//
// We run the single-slope conversions of one column: each releases the ramp with
// the count at zero and latches the count at the first synchronised low of comp,
// while the sequence around it drives the reset drain, the pixel resets and the
// transfer gate. After rst_n the trim is searched until VREFH and VREFL land
// SPAN_TARGET codes apart, and each conv then gives an image conversion with
// digital CDS, or with hdr high an HDR row, whose ramp holds at N_TH through the
// exposure and times a bright pixel's fall through it. Before an HDR row we may
// measure G, the offset between a hold count and a conversion code, on the
// reference pixel in the direction in which a pixel releases.

module atrip_ctrl #(
  parameter int RAMP_RESET_CLKS   = 40,   // ramp in reset before every release
  parameter int STARTUP_HOLD_CLKS = 500,  // ramp in reset after rst_n, before the first release
  parameter int BREAK_CLKS        = 1,    // rd_sel all off between two selections
  parameter int RD_SETTLE_CLKS    = 10,   // RD stable before a pulse may start
  parameter int PULSE_CLKS        = 20,   // reset and transfer pulses
  parameter int RELEASE_GAP_CLKS  = 4,    // txb_img released ahead of rstb_img
  parameter int FD_SETTLE_CLKS    = 4,    // after a pulse, before the ramp starts
  parameter int STOP_DELAY_CLKS   = 8,    // ramp reset after the latch
  parameter int COUNT_MAX         = 880,  // end of the conversion window
  parameter int SPAN_TARGET       = 256,  // codes between VREFH and VREFL
  parameter int FINE_BITS         = 3,    // bits searched around trim_in
  parameter int N_TH              = 650,  // HDR threshold as a hold count
  parameter int HOLD_SETTLE_CLKS  = 8,    // held ramp settling before t0 or the first G step
  parameter int TINT_BASE_CLKS    = 512,  // exposure at hdr_tint 0
  parameter int G_BITS            = 6,    // bits of G
  parameter int G_FINE_ABOVE      = 4,    // G steps above g_in with g_load
  parameter int G_FINE_STEPS      = 8     // G steps with g_load
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     comp,
  input  logic                     conv,
  input  logic                     hdr,
  input  logic               [1:0] hdr_tint,
  input  logic                     g_req,
  input  logic                     g_auto,
  input  logic                     g_load,
  input  logic        [G_BITS-1:0] g_in,
  input  logic                     trim_load,
  input  logic               [7:0] trim_in,
  input  logic                     early_stop,
  output logic               [7:0] trim,
  output logic                     ramp_rstb,
  output logic                     ramp_hold,
  output logic                     rstb_img,
  output logic                     txb_img,
  output logic                     rstb_ref,
  output logic                     rstb_rows,
  output logic               [3:0] rd_sel,
  output logic               [9:0] code,
  output logic signed       [10:0] cds,
  output logic              [11:0] hdr_count,
  output logic               [9:0] hdr_reset,
  output logic               [9:0] hdr_signal,
  output logic signed [G_BITS+1:0] g_low,
  output logic signed       [10:0] g_droop,
  output logic              [11:0] status,
  output logic                     cal_done,
  output logic                     busy,
  output logic                     ovf
);

  localparam int HOLD_BITS  = $clog2(STARTUP_HOLD_CLKS + RAMP_RESET_CLKS + 1);
  localparam logic [7:0] FINE_HALF = 8'(1 << (FINE_BITS - 1));
  localparam logic [7:0] FINE_TOP  = 8'(256 - (1 << FINE_BITS));
  localparam int TIMER_BITS = $clog2(BREAK_CLKS + RD_SETTLE_CLKS + PULSE_CLKS
                                     + RELEASE_GAP_CLKS + FD_SETTLE_CLKS + HOLD_SETTLE_CLKS + 1);
  localparam int EXPOSURE_BITS = $clog2((TINT_BASE_CLKS << 3) + 2);
  localparam int TRIAL_BITS = G_BITS + 2;
  localparam int STEP_BITS  = $clog2((1 << G_BITS) + 1);
  localparam logic [G_BITS-1:0] G_TOP = '1;

  // Reset-drain selections
  localparam logic [3:0] RD_OFF   = 4'b0000;
  localparam logic [3:0] RD_VRST  = 4'b0001;
  localparam logic [3:0] RD_VREFH = 4'b0010;
  localparam logic [3:0] RD_VREFL = 4'b0100;
  localparam logic [3:0] RD_VSS   = 4'b1000;

  // One operation runs at a time and each step of the sequence launches one
  localparam logic [2:0] OP_NONE   = 3'd0;
  localparam logic [2:0] OP_SELECT = 3'd1;
  localparam logic [2:0] OP_PULSE  = 3'd2;
  localparam logic [2:0] OP_GAP    = 3'd3;
  localparam logic [2:0] OP_ARM    = 3'd4;
  localparam logic [2:0] OP_COUNT  = 3'd5;
  localparam logic [2:0] OP_HOLD   = 3'd6;

  localparam logic [5:0] BOOT_PD_SELECT     = 6'd0;
  localparam logic [5:0] BOOT_PD_RESET      = 6'd1;
  localparam logic [5:0] BOOT_FD_SELECT     = 6'd2;
  localparam logic [5:0] BOOT_FD_RESET      = 6'd3;
  localparam logic [5:0] BOOT_REF_RESET     = 6'd4;
  localparam logic [5:0] CAL_TRIAL          = 6'd5;
  localparam logic [5:0] CAL_HIGH_SELECT    = 6'd6;
  localparam logic [5:0] CAL_HIGH_RESET     = 6'd7;
  localparam logic [5:0] CAL_HIGH_CONVERT   = 6'd8;
  localparam logic [5:0] CAL_LOW_SELECT     = 6'd9;
  localparam logic [5:0] CAL_LOW_RESET      = 6'd10;
  localparam logic [5:0] CAL_LOW_CONVERT    = 6'd11;
  localparam logic [5:0] CAL_DECIDE         = 6'd12;
  localparam logic [5:0] CAL_PARK_SELECT    = 6'd13;
  localparam logic [5:0] CAL_PARK_RESET     = 6'd14;
  localparam logic [5:0] IDLE               = 6'd15;
  localparam logic [5:0] IMG_REF_SELECT     = 6'd16;
  localparam logic [5:0] IMG_REF_RESET      = 6'd17;
  localparam logic [5:0] IMG_FD_SELECT      = 6'd18;
  localparam logic [5:0] IMG_FD_RESET       = 6'd19;
  localparam logic [5:0] IMG_RESET_CONVERT  = 6'd20;
  localparam logic [5:0] IMG_TRANSFER       = 6'd21;
  localparam logic [5:0] IMG_SIGNAL_CONVERT = 6'd22;
  localparam logic [5:0] IMG_RESULT         = 6'd23;
  localparam logic [5:0] IMG_PD_RESET       = 6'd24;
  localparam logic [5:0] IMG_PARK_SELECT    = 6'd25;
  localparam logic [5:0] IMG_PARK_RESET     = 6'd26;
  localparam logic [5:0] FINISH             = 6'd27;
  localparam logic [5:0] DONE               = 6'd28;
  localparam logic [5:0] BOOT_WAIT          = 6'd29;
  localparam logic [5:0] CAL_HIGH_PARK      = 6'd30;
  localparam logic [5:0] CAL_LOW_PARK       = 6'd31;
  localparam logic [5:0] IMG_FD_PARK        = 6'd32;
  localparam logic [5:0] G_LOW_SELECT       = 6'd33;
  localparam logic [5:0] G_LOW_RESET        = 6'd34;
  localparam logic [5:0] G_LOW_PARK         = 6'd35;
  localparam logic [5:0] G_LOW_CONVERT      = 6'd36;
  localparam logic [5:0] G_SCAN_PARK        = 6'd37;
  localparam logic [5:0] G_SCAN_HOLD        = 6'd38;
  localparam logic [5:0] G_HIGH_SELECT      = 6'd39;
  localparam logic [5:0] G_HIGH_RESET       = 6'd40;
  localparam logic [5:0] G_REF_SELECT       = 6'd41;
  localparam logic [5:0] G_REF_RESET        = 6'd42;
  localparam logic [5:0] G_STEP_PARK        = 6'd43;
  localparam logic [5:0] G_STEP_READ        = 6'd44;
  localparam logic [5:0] G_STEP_RESUME      = 6'd45;
  localparam logic [5:0] G_DROOP_SELECT     = 6'd46;
  localparam logic [5:0] G_DROOP_CONVERT    = 6'd47;
  localparam logic [5:0] G_DONE             = 6'd48;
  localparam logic [5:0] HDR_MERGE_SELECT   = 6'd49;
  localparam logic [5:0] HDR_MERGE_RESET    = 6'd50;
  localparam logic [5:0] HDR_OPEN           = 6'd51;
  localparam logic [5:0] HDR_EXPOSE         = 6'd52;
  localparam logic [5:0] HDR_SIGNAL_DONE    = 6'd53;
  localparam logic [5:0] HDR_DIM_SELECT     = 6'd54;
  localparam logic [5:0] HDR_DIM_RESET      = 6'd55;
  localparam logic [5:0] HDR_DIM_PARK       = 6'd56;
  localparam logic [5:0] HDR_DIM_CONVERT    = 6'd57;
  localparam logic [5:0] HDR_REL_SELECT     = 6'd58;
  localparam logic [5:0] HDR_REL_RESET      = 6'd59;
  localparam logic [5:0] HDR_REL_PARK       = 6'd60;
  localparam logic [5:0] HDR_REL_CONVERT    = 6'd61;
  localparam logic [5:0] HDR_RESULT         = 6'd62;

  localparam logic [1:0] SEARCH   = 2'd0;
  localparam logic [1:0] FINAL_K  = 2'd1;
  localparam logic [1:0] FINAL_K1 = 2'd2;

  logic [5:0] step;
  logic [2:0] op;
  logic [1:0] phase;

  logic [TIMER_BITS-1:0] timer;
  logic [HOLD_BITS-1:0]  ramp_held;
  logic                  boot_hold;
  logic [3:0]            rd_target;
  logic                  parking;

  logic       comp_meta, comp_sync;
  logic       conv_meta, conv_sync, conv_last;

  // Request waiting for the running job, with its mode
  logic       request;
  logic       request_hdr;
  logic [1:0] request_tint;
  logic       request_g;
  logic       conv_edge;
  logic       take_hdr;
  logic [1:0] take_tint;
  logic       take_g;

  // HDR row
  logic                     row_hdr;
  logic [1:0]               row_tint;
  logic                     hold_ramp;
  logic [9:0]               hold_count;
  logic                     exposing;
  logic [EXPOSURE_BITS-1:0] exposure;
  logic [EXPOSURE_BITS-1:0] exposure_clks;
  logic                     released;
  logic                     reset_first;
  logic                     reset_ovf;
  logic                     hold_latch;
  logic                     early;

  // G measurement: the trial G of each scan step, the steps left, the count
  // at which the droop conversion's reset opens
  logic signed [TRIAL_BITS-1:0] g_trial;
  logic [STEP_BITS-1:0]         g_steps;
  logic                         scan_first;
  logic [9:0]                   open_count;
  logic                         opening;
  logic [G_BITS-1:0]            g_result;
  logic                         g_edge;
  logic                         g_valid;
  logic signed [10:0]           scan_hold;
  logic signed [10:0]           open_at;
  logic signed [12:0]           g_sum;

  logic [9:0] count;
  logic       latched;
  logic       stop_early;
  logic [9:0] last_count;
  logic       last_ovf;
  logic [9:0] first_count;
  logic       first_ovf;

  logic [7:0]  base;
  logic [7:0]  found;
  logic [7:0]  bit_mask;
  logic [11:0] best_error;

  // Conversion window and span
  logic               trip;
  logic               window_end;
  logic               early_end;
  logic               hold_done;
  logic signed [10:0] pair_diff;
  logic signed [11:0] span_offset;
  logic [11:0]        span_error;

  assign trip        = !latched && !comp_sync;
  assign window_end  = count == 10'(COUNT_MAX - 1);
  assign hold_done   = ramp_held >= HOLD_BITS'(boot_hold ? STARTUP_HOLD_CLKS : RAMP_RESET_CLKS);
  assign pair_diff   = $signed({1'b0, last_count}) - $signed({1'b0, first_count});
  assign span_offset = 12'(pair_diff) - 12'(SPAN_TARGET);
  assign span_error  = span_offset[11] ? -span_offset : span_offset;

  // A conversion that opens a reset on the way down ends only after its park
  assign early_end   = stop_early && latched && !opening && !parking && count == last_count + 10'(STOP_DELAY_CLKS);

  // Requests and modes
  assign conv_edge = conv_sync && !conv_last;
  assign take_hdr  = request ? request_hdr : hdr;
  assign take_tint = request ? request_tint : hdr_tint;
  assign take_g    = request ? request_g : g_req;

  // T_INT
  assign exposure_clks = EXPOSURE_BITS'(TINT_BASE_CLKS) << row_tint;

  // A hold count N stands for code N + G, so the scan holds at k_L - G for its
  // first trial G, and the droop conversion's reset opens at N_TH - N*. After
  // that conversion G = G_L + k_L - k''.
  assign scan_hold = $signed({1'b0, first_count}) - 11'(g_trial);
  assign open_at   = 11'(N_TH) - $signed({1'b0, count});
  assign g_sum     = 13'(g_low) - 13'(pair_diff);

  assign status = {cal_done, busy, ovf, released, early, g_edge, 6'(g_result)};

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      trim       <= 8'd0;
      ramp_rstb  <= 1'b0;
      rstb_img   <= 1'b1;
      txb_img    <= 1'b1;
      rstb_ref   <= 1'b1;
      rstb_rows  <= 1'b1;
      rd_sel     <= RD_OFF;
      code       <= 10'd0;
      cds        <= 11'sd0;
      cal_done   <= 1'b0;
      busy       <= 1'b1;
      ovf        <= 1'b0;
      ramp_hold  <= 1'b0;
      hdr_count  <= 12'd0;
      hdr_reset  <= 10'd0;
      hdr_signal <= 10'd0;
      g_low      <= '0;
      g_droop    <= 11'sd0;

      step        <= BOOT_PD_SELECT;
      op          <= OP_NONE;
      timer       <= '0;
      ramp_held   <= '0;
      boot_hold   <= 1'b1;
      rd_target   <= RD_OFF;
      parking     <= 1'b0;
      comp_meta   <= 1'b1;
      comp_sync   <= 1'b1;
      conv_meta   <= 1'b0;
      conv_sync   <= 1'b0;
      conv_last   <= 1'b0;

      request      <= 1'b0;
      request_hdr  <= 1'b0;
      request_tint <= 2'd0;
      request_g    <= 1'b0;
      row_hdr      <= 1'b0;
      row_tint     <= 2'd0;
      hold_ramp    <= 1'b0;
      hold_count   <= 10'd0;
      exposing     <= 1'b0;
      exposure     <= '0;
      released     <= 1'b0;
      reset_first  <= 1'b0;
      reset_ovf    <= 1'b0;
      hold_latch   <= 1'b0;
      early        <= 1'b0;
      g_trial      <= '0;
      g_steps      <= '0;
      scan_first   <= 1'b0;
      open_count   <= 10'd0;
      opening      <= 1'b0;
      g_result     <= '0;
      g_edge       <= 1'b0;
      g_valid      <= 1'b0;

      count       <= 10'd0;
      latched     <= 1'b0;
      stop_early  <= 1'b1;
      last_count  <= 10'd0;
      last_ovf    <= 1'b0;
      first_count <= 10'd0;
      first_ovf   <= 1'b0;
      best_error  <= '0;

      // trim_in and trim_load are taken from the last clock before rst_n rises
      phase      <= SEARCH;
      found      <= 8'd0;
      if (trim_load) begin
        base     <= trim_in < FINE_HALF ? 8'd0 : trim_in - FINE_HALF > FINE_TOP ? FINE_TOP : trim_in - FINE_HALF;
        bit_mask <= FINE_HALF;
      end else begin
        base     <= 8'd0;
        bit_mask <= 8'b1000_0000;
      end
    end else begin

      // Synchronisers
      comp_meta <= comp;
      comp_sync <= comp_meta;
      conv_meta <= conv;
      conv_sync <= conv_meta;
      conv_last <= conv_sync;

      // A request that comes while a job runs waits for it, and later ones are
      // dropped. hdr, hdr_tint and g_req are read at the edge that sees conv's
      // synchronised rise, so they must stay steady for three clocks after conv rises.
      if (conv_edge && !request && step != IDLE) begin
        request      <= 1'b1;
        request_hdr  <= hdr;
        request_tint <= hdr_tint;
        request_g    <= g_req;
      end

      // Time spent with the ramp in reset
      if (!ramp_rstb && ramp_held != '1)
        ramp_held <= ramp_held + 1'b1;

      // HDR exposure from t0, the edge that opens rstb_img. At the edge t0 + k,
      // exposure holds k - 1 and comp_sync the comp sampled at t0 + k - 2. We take
      // n = 0 for a comp first sampled high at t0 + 1, so n is the clock from
      // t0 + n to t0 + n + 1 in which comp rose, and the synchroniser's latency
      // stays out of n (the release is latched at t0 + n + 3). A comp already high
      // at t0 is early and gives no count. The last sample that counts is taken at
      // t0 + T_INT, the edge that opens txb_img.
      if (exposing) begin
        exposure <= exposure + 1'b1;
        if (exposure == EXPOSURE_BITS'(1)) begin
          early <= comp_sync;
        end else if (exposure >= EXPOSURE_BITS'(2) && comp_sync && !early && !released) begin
          released  <= 1'b1;
          hdr_count <= 12'(exposure - EXPOSURE_BITS'(2));
        end
        if (exposure == exposure_clks - 1'b1) begin
          txb_img   <= 1'b1;
          ramp_hold <= 1'b0;
          ramp_rstb <= 1'b0;
          ramp_held <= '0;
        end
        if (exposure == exposure_clks + 1'b1)
          exposing <= 1'b0;
      end

      // Break before make, then let RD settle. The other rows are held in
      // reset while RD rests at VSS, and let go a clock before RD leaves it. A
      // park may also run beside a conversion (parking).
      if (op == OP_SELECT || parking) begin
        if (timer != 0) begin
          timer <= timer - 1'b1;
        end else if (rd_sel == rd_target) begin
          if (rd_target == RD_VSS)
            rstb_rows <= 1'b0;
          parking <= 1'b0;
          if (op == OP_SELECT)
            op <= OP_NONE;
        end else if (!rstb_rows) begin
          rstb_rows <= 1'b1;
          timer     <= TIMER_BITS'(BREAK_CLKS - 1);
        end else if (rd_sel != RD_OFF) begin
          rd_sel <= RD_OFF;
          timer  <= TIMER_BITS'(BREAK_CLKS - 1);
        end else begin
          rd_sel <= rd_target;
          timer  <= TIMER_BITS'(RD_SETTLE_CLKS - 1);
        end
      end

      case (op)

        OP_SELECT: ;

        // Photodiode reset releases the transfer gate first so that the
        // photodiode is left empty when its exposure starts
        OP_PULSE: begin
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else begin
            rstb_ref <= 1'b1;
            if (!txb_img && !rstb_img) begin
              if (reset_first)
                rstb_img <= 1'b1;
              else
                txb_img <= 1'b1;
              timer <= reset_first ? '0 : TIMER_BITS'(RELEASE_GAP_CLKS - 1);
              op    <= OP_GAP;
            end else begin
              txb_img  <= 1'b1;
              rstb_img <= 1'b1;
              op       <= OP_NONE;
            end
          end
        end

        OP_GAP: begin
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else begin
            txb_img     <= 1'b1;
            rstb_img    <= 1'b1;
            reset_first <= 1'b0;
            op          <= OP_NONE;
            if (reset_first) begin
              ramp_hold <= 1'b0;
              ramp_rstb <= 1'b0;
              ramp_held <= '0;
            end
          end
        end

        // Ramp release on a clock edge with the count at zero
        OP_ARM: begin
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else if (hold_done) begin
            ramp_rstb <= 1'b1;
            boot_hold <= 1'b0;
            count     <= 10'd0;
            latched   <= 1'b0;
            op        <= hold_ramp ? OP_HOLD : OP_COUNT;
          end
        end

        // Ramp held at count hold_count: the sink's current goes to the dump node
        // An HDR row's signal ramp also latches its trip on the way down
        OP_HOLD: begin
          count <= count + 1'b1;
          if (hold_latch && trip) begin
            latched    <= 1'b1;
            last_count <= count;
          end
          if (count == hold_count - 10'd1) begin
            ramp_hold <= 1'b1;
            timer     <= TIMER_BITS'(HOLD_SETTLE_CLKS - 1);
            op        <= OP_NONE;
            if (hold_latch) begin
              last_ovf <= !(latched || trip);
              if (!(latched || trip))
                last_count <= 10'(COUNT_MAX);
              code <= latched ? last_count : trip ? count : 10'(COUNT_MAX);
            end
          end
        end

        // Count, latch, and end early or at the window's end. A missed trip
        // reads as COUNT_MAX with the overflow flag. The droop conversion opens
        // the reference's reset at count open_count and parks RD a clock later,
        // as the step after a pulse would.
        OP_COUNT: begin
          count <= count + 1'b1;
          if (trip) begin
            latched    <= 1'b1;
            last_count <= count;
          end
          if (opening && count == open_count - 10'd1)
            rstb_ref <= 1'b1;
          if (opening && count == open_count) begin
            opening   <= 1'b0;
            rd_target <= RD_VSS;
            parking   <= 1'b1;
          end
          if (window_end || early_end) begin
            ramp_rstb <= 1'b0;
            ramp_held <= '0;
            last_ovf  <= !(latched || trip);
            if (!(latched || trip))
              last_count <= 10'(COUNT_MAX);
            code <= latched ? last_count : trip ? count : 10'(COUNT_MAX);
            op <= OP_NONE;
          end
        end

        default: begin
          case (step)

            // Start-up parking: photodiode, image FD, reference FD. From here on
            // RD rests at VSS with the array's other rows held in reset, and it
            // leaves VSS only for a reset pulse. A held row keeps sinking below
            // the reset PMOS's floor, so the rows stay beyond the window's end
            // even at ss, 3.6 V, -20 C, where rows let go after a short park
            // would trip inside it.
            BOOT_PD_SELECT: begin
              rd_target <= RD_VRST;
              op        <= OP_SELECT;
              step      <= BOOT_PD_RESET;
            end
            BOOT_PD_RESET: begin
              rstb_img <= 1'b0;
              txb_img  <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= BOOT_FD_SELECT;
            end
            BOOT_FD_SELECT: begin
              rd_target <= RD_VSS;
              op        <= OP_SELECT;
              step      <= BOOT_FD_RESET;
            end
            BOOT_FD_RESET: begin
              rstb_img <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= BOOT_REF_RESET;
            end
            BOOT_REF_RESET: begin
              rstb_ref <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= BOOT_WAIT;
            end

            // The start-up hold runs out before the first reference reset. A
            // reset made earlier would float for the rest of the hold while the
            // column's bias and the ramp come up, and FD would drift with them.
            // The first trial's trim is set here, because the DAC's mirror takes
            // several microseconds to follow a step from zero, and a trim set in
            // CAL_TRIAL read the first pair 3 codes short.
            BOOT_WAIT: begin
              trim <= base + bit_mask;
              if (hold_done)
                step <= CAL_TRIAL;
            end

            // Trim for the next pair of reference conversions
            CAL_TRIAL: begin
              case (phase)
                SEARCH:  trim <= base + (found | bit_mask);
                FINAL_K: trim <= base + found;
                default: trim <= base + found + 8'd1;
              endcase
              step <= CAL_HIGH_SELECT;
            end

            // Reference pixel at VREFH, then at VREFL
            CAL_HIGH_SELECT: begin
              rd_target <= RD_VREFH;
              op        <= OP_SELECT;
              step      <= CAL_HIGH_RESET;
            end
            CAL_HIGH_RESET: begin
              rstb_ref <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= CAL_HIGH_PARK;
            end
            CAL_HIGH_PARK: begin
              rd_target <= RD_VSS;
              op        <= OP_SELECT;
              step      <= CAL_HIGH_CONVERT;
            end
            CAL_HIGH_CONVERT: begin
              stop_early <= 1'b1;
              timer      <= TIMER_BITS'(FD_SETTLE_CLKS - 1);
              op         <= OP_ARM;
              step       <= CAL_LOW_SELECT;
            end
            CAL_LOW_SELECT: begin
              first_count <= last_count;
              first_ovf   <= last_ovf;
              rd_target   <= RD_VREFL;
              op          <= OP_SELECT;
              step        <= CAL_LOW_RESET;
            end
            CAL_LOW_RESET: begin
              rstb_ref <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= CAL_LOW_PARK;
            end
            CAL_LOW_PARK: begin
              rd_target <= RD_VSS;
              op        <= OP_SELECT;
              step      <= CAL_LOW_CONVERT;
            end
            CAL_LOW_CONVERT: begin
              stop_early <= 1'b1;
              timer      <= TIMER_BITS'(FD_SETTLE_CLKS - 1);
              op         <= OP_ARM;
              step       <= CAL_DECIDE;
            end

            // Search from the MSB, then choose between k and k + 1. A span above
            // the target means the ramp is too slow, so the bit is kept. code shows
            // every conversion and cds every reference pair, so a bench can read the span.
            CAL_DECIDE: begin
              code <= last_count;
              cds  <= pair_diff;
              case (phase)
                SEARCH: begin
                  if (pair_diff > 11'(SPAN_TARGET))
                    found <= found | bit_mask;
                  bit_mask <= bit_mask >> 1;
                  if (bit_mask == 8'd1)
                    phase <= FINAL_K;
                  step <= CAL_TRIAL;
                end
                FINAL_K: begin
                  best_error <= span_error;
                  if (trim == 8'd255) begin
                    step <= CAL_PARK_SELECT;
                  end else begin
                    phase <= FINAL_K1;
                    step  <= CAL_TRIAL;
                  end
                end
                default: begin
                  if (span_error >= best_error)
                    trim <= trim - 8'd1;
                  step <= CAL_PARK_SELECT;
                end
              endcase
            end

            CAL_PARK_SELECT: begin
              rd_target <= RD_VSS;
              op        <= OP_SELECT;
              step      <= CAL_PARK_RESET;
            end
            CAL_PARK_RESET: begin
              rstb_ref <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= FINISH;
            end

            IDLE: begin
              if (request || conv_edge) begin
                busy     <= 1'b1;
                row_hdr  <= take_hdr;
                row_tint <= take_tint;
                request  <= request && conv_edge;
                if (request) begin
                  request_hdr  <= hdr;
                  request_tint <= hdr_tint;
                  request_g    <= g_req;
                end
                if (take_hdr && (take_g || g_auto && !g_valid)) begin
                  g_trial <= g_load ? TRIAL_BITS'(g_in) + TRIAL_BITS'(G_FINE_ABOVE) : TRIAL_BITS'(G_TOP);
                  g_steps <= g_load ? STEP_BITS'(G_FINE_STEPS) : STEP_BITS'(1 << G_BITS);
                  step    <= G_LOW_SELECT;
                end else begin
                  step <= IMG_REF_SELECT;
                end
              end
            end

            // G measurement: k_L, the reference at VREFL
            G_LOW_SELECT: begin
              rd_target <= RD_VREFL;
              op        <= OP_SELECT;
              step      <= G_LOW_RESET;
            end
            G_LOW_RESET: begin
              rstb_ref <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= G_LOW_PARK;
            end
            G_LOW_PARK: begin
              rd_target <= RD_VSS;
              op        <= OP_SELECT;
              step      <= G_LOW_CONVERT;
            end
            G_LOW_CONVERT: begin
              stop_early <= 1'b1;
              hold_ramp  <= 1'b0;
              timer      <= TIMER_BITS'(FD_SETTLE_CLKS - 1);
              op         <= OP_ARM;
              step       <= G_SCAN_PARK;
            end

            // Scan on one held ramp from k_L - G_hi. The reference is parked at
            // its floor first, so that the column does not trip on the way down.
            G_SCAN_PARK: begin
              first_count <= last_count;
              first_ovf   <= last_ovf;
              rstb_ref    <= 1'b0;
              timer       <= TIMER_BITS'(PULSE_CLKS - 1);
              op          <= OP_PULSE;
              step        <= G_SCAN_HOLD;
            end
            G_SCAN_HOLD: begin
              hold_ramp  <= 1'b1;
              hold_count <= scan_hold > 11'sd0 ? 10'(scan_hold) : 10'd1;
              scan_first <= 1'b1;
              timer      <= TIMER_BITS'(FD_SETTLE_CLKS - 1);
              op         <= OP_ARM;
              step       <= G_HIGH_SELECT;
            end

            // One step: the reference reset to VREFH trips the column, then
            // reset to VREFL under the held ramp, parked, and comp read
            G_HIGH_SELECT: begin
              rd_target <= RD_VREFH;
              op        <= OP_SELECT;
              step      <= G_HIGH_RESET;
            end
            G_HIGH_RESET: begin
              rstb_ref <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= G_REF_SELECT;
            end
            G_REF_SELECT: begin
              rd_target <= RD_VREFL;
              op        <= OP_SELECT;
              step      <= G_REF_RESET;
            end
            G_REF_RESET: begin
              rstb_ref <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= G_STEP_PARK;
            end
            G_STEP_PARK: begin
              rd_target <= RD_VSS;
              op        <= OP_SELECT;
              step      <= G_STEP_READ;
            end

            // The park ends 13 clocks after the pulse, past HOLD_SETTLE_CLKS, so
            // comp is read at the next edge. A released column means the held
            // ramp lies above the reference's release level: that count is N*,
            // and the ramp runs one more count for the next step. A trip ends
            // the scan, and so does the last step.
            G_STEP_READ: begin
              if (comp_sync || scan_first) begin
                g_low      <= g_trial;
                open_count <= open_at > 11'sd0 ? 10'(open_at) : 10'd1;
              end
              if (comp_sync && g_steps != STEP_BITS'(1)) begin
                ramp_hold  <= 1'b0;
                count      <= count + 1'b1;
                g_trial    <= g_trial - 1'b1;
                g_steps    <= g_steps - 1'b1;
                scan_first <= 1'b0;
                step       <= G_STEP_RESUME;
              end else begin
                g_edge    <= comp_sync || scan_first;
                hold_ramp <= 1'b0;
                ramp_hold <= 1'b0;
                ramp_rstb <= 1'b0;
                ramp_held <= '0;
                step      <= G_DROOP_SELECT;
              end
            end
            G_STEP_RESUME: begin
              ramp_hold <= 1'b1;
              step      <= G_HIGH_SELECT;
            end

            // Droop conversion: the reference's reset stays on at VREFL through
            // the release and opens at N_TH - N* on the falling ramp
            G_DROOP_SELECT: begin
              rd_target <= RD_VREFL;
              op        <= OP_SELECT;
              step      <= G_DROOP_CONVERT;
            end
            G_DROOP_CONVERT: begin
              rstb_ref   <= 1'b0;
              opening    <= 1'b1;
              stop_early <= 1'b1;
              timer      <= '0;
              op         <= OP_ARM;
              step       <= G_DONE;
            end

            // G = G_L + k_L - k'', clipped
            G_DONE: begin
              g_droop  <= -pair_diff;
              g_result <= g_sum < 13'sd0 ? '0 : g_sum > $signed(13'(G_TOP)) ? G_TOP : G_BITS'(g_sum);
              g_valid  <= 1'b1;
              step     <= IMG_REF_SELECT;
            end

            // The reference FD creeps up from leakage while idle, so it is
            // parked again before every image conversion
            IMG_REF_SELECT: begin
              rd_target <= RD_VSS;
              op        <= OP_SELECT;
              step      <= IMG_REF_RESET;
            end
            IMG_REF_RESET: begin
              rstb_ref <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= row_hdr ? HDR_MERGE_SELECT : IMG_FD_SELECT;
            end

            // Reset level, transfer, signal level
            IMG_FD_SELECT: begin
              rd_target <= RD_VRST;
              op        <= OP_SELECT;
              step      <= IMG_FD_RESET;
            end
            IMG_FD_RESET: begin
              rstb_img <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= IMG_FD_PARK;
            end
            IMG_FD_PARK: begin
              rd_target <= RD_VSS;
              op        <= OP_SELECT;
              step      <= IMG_RESET_CONVERT;
            end
            IMG_RESET_CONVERT: begin
              stop_early <= early_stop;
              timer      <= TIMER_BITS'(FD_SETTLE_CLKS - 1);
              op         <= OP_ARM;
              step       <= IMG_TRANSFER;
            end
            IMG_TRANSFER: begin
              first_count <= last_count;
              first_ovf   <= last_ovf;
              txb_img     <= 1'b0;
              timer       <= TIMER_BITS'(PULSE_CLKS - 1);
              op          <= OP_PULSE;
              step        <= IMG_SIGNAL_CONVERT;
            end
            IMG_SIGNAL_CONVERT: begin
              stop_early <= early_stop;
              timer      <= TIMER_BITS'(FD_SETTLE_CLKS - 1);
              op         <= OP_ARM;
              step       <= IMG_RESULT;
            end
            IMG_RESULT: begin
              code      <= last_count;
              cds       <= pair_diff;
              ovf       <= last_ovf || first_ovf;
              rd_target <= RD_VRST;
              op        <= OP_SELECT;
              step      <= IMG_PD_RESET;
            end

            // HDR row. The photodiode and FD are reset as one node while the ramp
            // falls to the threshold, and the exposure starts from that reset.
            HDR_MERGE_SELECT: begin
              rd_target <= RD_VRST;
              op        <= OP_SELECT;
              step      <= HDR_MERGE_RESET;
            end
            HDR_MERGE_RESET: begin
              rstb_img   <= 1'b0;
              txb_img    <= 1'b0;
              hold_ramp  <= 1'b1;
              hold_count <= 10'(N_TH);
              timer      <= '0;
              op         <= OP_ARM;
              step       <= HDR_OPEN;
            end

            // t0. The transfer gate stays on through the exposure, and RD goes
            // back to VSS so that the other rows are held again.
            HDR_OPEN: begin
              if (timer != 0) begin
                timer <= timer - 1'b1;
              end else begin
                rstb_img  <= 1'b1;
                exposing  <= 1'b1;
                exposure  <= '0;
                released  <= 1'b0;
                early     <= 1'b0;
                hdr_count <= 12'd0;
                rd_target <= RD_VSS;
                op        <= OP_SELECT;
                step      <= HDR_EXPOSE;
              end
            end

            // RSTB, TXB, RD and the ramp serve 128 columns, so from here the row
            // runs the same whatever this column did. The signal ramp runs on past
            // every trip above the threshold (N_TH + G with G under 64) and holds
            // there, and a dim pixel's S is latched on the way down.
            HDR_EXPOSE: begin
              if (!exposing) begin
                hold_ramp  <= 1'b1;
                hold_latch <= 1'b1;
                hold_count <= 10'(N_TH + (1 << G_BITS));
                timer      <= TIMER_BITS'(FD_SETTLE_CLKS - 1);
                op         <= OP_ARM;
                step       <= HDR_SIGNAL_DONE;
              end
            end
            HDR_SIGNAL_DONE: begin
              hdr_signal <= last_count;
              first_ovf  <= last_ovf;
              hold_latch <= 1'b0;
              step       <= HDR_DIM_SELECT;
            end

            // R for a dim pixel. Its S is FD after the transfer gate opened as
            // the held ramp jumped back to VSTART, and both edges lift FD (about
            // 13 and 12 mV at typical). So the merged node is reset under the
            // held ramp as at t0, the reset switch opens, and a clock later the
            // transfer gate opens as the ramp resets: R carries the same edges.
            HDR_DIM_SELECT: begin
              rd_target <= RD_VRST;
              op        <= OP_SELECT;
              step      <= HDR_DIM_RESET;
            end
            HDR_DIM_RESET: begin
              rstb_img    <= 1'b0;
              txb_img     <= 1'b0;
              reset_first <= 1'b1;
              timer       <= TIMER_BITS'(PULSE_CLKS - 1);
              op          <= OP_PULSE;
              step        <= HDR_DIM_PARK;
            end
            HDR_DIM_PARK: begin
              rd_target <= RD_VSS;
              op        <= OP_SELECT;
              step      <= HDR_DIM_CONVERT;
            end
            HDR_DIM_CONVERT: begin
              stop_early <= early_stop;
              hold_ramp  <= 1'b0;
              timer      <= TIMER_BITS'(FD_SETTLE_CLKS - 1);
              op         <= OP_ARM;
              step       <= HDR_REL_SELECT;
            end

            // R for a released pixel stands for the merged node at t0, so the
            // ramp is already in reset and the transfer gate opens first
            HDR_REL_SELECT: begin
              hdr_reset <= last_count;
              reset_ovf <= last_ovf;
              rd_target <= RD_VRST;
              op        <= OP_SELECT;
              step      <= HDR_REL_RESET;
            end
            HDR_REL_RESET: begin
              rstb_img <= 1'b0;
              txb_img  <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= HDR_REL_PARK;
            end
            HDR_REL_PARK: begin
              rd_target <= RD_VSS;
              op        <= OP_SELECT;
              step      <= HDR_REL_CONVERT;
            end
            HDR_REL_CONVERT: begin
              stop_early <= early_stop;
              timer      <= TIMER_BITS'(FD_SETTLE_CLKS - 1);
              op         <= OP_ARM;
              step       <= HDR_RESULT;
            end

            // The column's own flag picks its R. A released pixel has no signal
            // code, so its cds stays zero and only its R can set ovf.
            HDR_RESULT: begin
              if (released) begin
                code      <= last_count;
                hdr_reset <= last_count;
                cds       <= 11'sd0;
                ovf       <= last_ovf;
              end else begin
                code <= hdr_reset;
                cds  <= $signed({1'b0, hdr_signal}) - $signed({1'b0, hdr_reset});
                ovf  <= first_ovf || reset_ovf;
              end
              step <= IMG_PARK_SELECT;
            end

            // Park: photodiode reset starts the next exposure, then the FD
            IMG_PD_RESET: begin
              rstb_img <= 1'b0;
              txb_img  <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= IMG_PARK_SELECT;
            end
            IMG_PARK_SELECT: begin
              rd_target <= RD_VSS;
              op        <= OP_SELECT;
              step      <= IMG_PARK_RESET;
            end
            IMG_PARK_RESET: begin
              rstb_img <= 1'b0;
              timer    <= TIMER_BITS'(PULSE_CLKS - 1);
              op       <= OP_PULSE;
              step     <= FINISH;
            end

            FINISH: begin
              rd_target <= RD_VSS;
              op        <= OP_SELECT;
              step      <= DONE;
            end
            DONE: begin
              cal_done <= 1'b1;
              busy     <= 1'b0;
              step     <= IDLE;
            end

            default: step <= IDLE;
          endcase
        end
      endcase
    end
  end

endmodule
