// ==============================================================================
// bbpll_band_model.sv    DCO band model for band steps in lock
// ==============================================================================
`timescale 1ns/1ps

module bbpll_band_model (
  input  logic       ref_clk,
  input  logic       rst_n,

  input  logic       start,         // taken when ready
  input  logic       learn,         // learn kappa from a pair, else map
  input  logic [1:0] move,          // band up, band down, modulus up, modulus down
  input  logic [4:0] band_in,       // learn: lower band of the pair
  input  logic [9:0] word_in,       // quarter fine codes
  input  logic [9:0] word_pair,     // learn: on band_in + 1 (band up) or at modulus + 1 (modulus up)
  input  logic [4:0] modulus,
  input  logic       step_load,     // SEQ write of the band step
  input  logic [7:0] step_data,

  output logic       ready,
  output logic       done,          // last cycle of a command
  output logic [4:0] band_out,
  output logic [9:0] word_out,
  output logic       beyond,        // map target outside the fine range
  output logic [7:0] band_step      // band 16, code 128, to band 17
);

  localparam logic [1:0] BAND_UP        = 2'd0;
  localparam logic [1:0] BAND_DOWN      = 2'd1;
  localparam logic [1:0] MODULUS_UP     = 2'd2;

  // kappa in 1/1024, shapes and ratios in 2^-16 neper
  localparam int         KAPPA_ONE      = 1024;
  localparam int         KAPPA_MIN      = 512;
  localparam int         KAPPA_MAX      = 2047;
  localparam logic [4:0] REFERENCE_BAND = 5'd16;
  localparam logic [9:0] REFERENCE_WORD = 10'd512;
  localparam logic [9:0] WORD_TOP       = 10'd1023;

  typedef enum logic [3:0] {
    M_IDLE, M_SOURCE, M_OFFSET, M_SEARCH, M_PAIR_LOW, M_PAIR_HIGH, M_KAPPA, M_DONE
  } phase_t;

  phase_t             phase;
  logic [11:0]        kappa;
  logic               refer;          // map of the reference step after a learn
  logic               referred;
  logic [7:0]         step_mapped;
  logic               load_pending;
  logic [7:0]         load_step;
  logic [1:0]         map_move;
  logic [4:0]         source_band;
  logic [9:0]         pair_word;
  logic signed [15:0] target;
  logic signed [15:0] pair_shape;
  logic [3:0]         search_bit;
  logic [3:0]         count;
  logic [24:0]        product;
  logic [13:0]        partial;
  logic [11:0]        quotient;

  // ============================================================================
  // Shape of the fine characteristic
  // ============================================================================
  // ln f = g(band) + shape(band, word) / kappa. The shape is interpolated
  // between knots every 16 fine codes, each knot linear in the band. The
  // knots are registered, so every shape takes two cycles: the table, the
  // band products and the interpolation with its compare did not fit one.

  logic [4:0]         shape_band;
  logic [9:0]         shape_word;
  logic [4:0]         ratio_band;
  logic [4:0]         ratio_modulus;
  logic [13:0]        base_low;
  logic [13:0]        base_high;
  logic signed [5:0]  slope_low;
  logic signed [5:0]  slope_high;
  logic [12:0]        band_ratio;
  logic [12:0]        modulus_ratio;
  logic [7:0]         band_step_reset;
  logic signed [15:0] knot_low;
  logic signed [15:0] knot_high;
  logic signed [15:0] knot_low_held;
  logic signed [15:0] knot_high_held;
  logic [5:0]         fraction_held;
  logic signed [15:0] shape_value;
  logic signed [22:0] spread;
  logic               shaped;          // shape_value holds the shape of this phase

  bbpll_dco_tables tables (
    .knot                  (shape_word[9:6]),
    .ratio_band            (ratio_band),
    .ratio_modulus         (ratio_modulus),
    .base_low              (base_low),
    .base_high             (base_high),
    .slope_low             (slope_low),
    .slope_high            (slope_high),
    .band_ratio            (band_ratio),
    .modulus_ratio         (modulus_ratio),
    .band_step_reset       (band_step_reset)
  );

  // Products at the width of their result: band times slope within 11 bits,
  // and the knot difference (under 2^13) times a fraction of 6 bits
  logic signed [10:0] band_low_part;
  logic signed [10:0] band_high_part;
  logic signed [13:0] knot_difference;
  logic signed [20:0] spread_product;

  assign band_low_part   = $signed({1'b0, shape_band}) * slope_low;
  assign band_high_part  = $signed({1'b0, shape_band}) * slope_high;
  assign knot_low        = $signed({2'b00, base_low}) + 16'(band_low_part);
  assign knot_high       = $signed({2'b00, base_high}) + 16'(band_high_part);
  assign knot_difference = 14'(knot_high_held - knot_low_held);
  assign spread_product  = knot_difference * $signed({1'b0, fraction_held});
  assign spread          = 23'(spread_product);
  assign shape_value     = knot_low_held + 16'(spread >>> 6);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      knot_low_held  <= '0;
      knot_high_held <= '0;
      fraction_held  <= '0;
    end else begin
      knot_low_held  <= knot_low;
      knot_high_held <= knot_high;
      fraction_held  <= shape_word[5:0];
    end
  end

  // ============================================================================
  // Operands of each phase
  // ============================================================================

  logic [9:0]         trial;
  logic [12:0]        ratio;
  logic [14:0]        remainder;
  logic signed [15:0] shift;

  assign trial = word_out | (10'd1 << search_bit);

  always_comb begin
    shape_band = source_band;
    shape_word = word_out;
    case (phase)
      M_SEARCH:    begin shape_band = band_out;                        shape_word = trial;     end
      M_PAIR_HIGH: begin shape_band = source_band + 5'(!map_move[1]); shape_word = pair_word; end
      M_DONE:      begin shape_band = band_out;                        shape_word = WORD_TOP;  end
      default: ;
    endcase
  end

  // A move down pairs the band with the one below
  assign ratio_band    = (map_move == BAND_DOWN) ? source_band - 5'd1 : source_band;
  assign ratio_modulus = (map_move == MODULUS_UP) ? modulus : modulus - 5'd1;

  assign ratio = map_move[1] ? modulus_ratio : band_ratio;

  // kappa times the ratio, and the shape difference times 1024 over the
  // ratio, take a bit a cycle: a shift and add from kappa's top bit, and a
  // long division from the quotient's.
  assign shift     = $signed({1'b0, product[24:10]});
  assign remainder = {partial, (count >= 4'd11) ? target[count - 4'd11] : 1'b0};

  assign ready = phase == M_IDLE && !load_pending;

  // ============================================================================
  // Sequence
  // ============================================================================

  task automatic start_map(input logic [1:0] map, input logic [4:0] band_code, input logic [9:0] word);
    map_move    <= map;
    source_band <= band_code;
    band_out    <= band_code;
    word_out    <= word;
    phase       <= M_SOURCE;
  endtask

  task automatic start_learn(input logic [1:0] pair, input logic [4:0] band_code, input logic [9:0] low,
                             input logic [9:0] high);
    map_move    <= pair;
    source_band <= band_code;
    word_out    <= low;
    pair_word   <= high;
    phase       <= M_PAIR_LOW;
  endtask

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= M_IDLE;
      kappa        <= 12'(KAPPA_ONE);
      refer        <= 1'b0;
      referred     <= 1'b0;
      step_mapped  <= '0;
      load_pending <= 1'b0;
      load_step    <= '0;
      map_move     <= BAND_UP;
      source_band  <= '0;
      pair_word    <= '0;
      target       <= '0;
      pair_shape   <= '0;
      search_bit   <= '0;
      count        <= '0;
      product      <= '0;
      partial      <= '0;
      quotient     <= '0;
      shaped       <= 1'b0;
      band_out     <= '0;
      word_out     <= '0;
      beyond       <= 1'b0;
      done         <= 1'b0;
    end else begin
      done <= 1'b0;

      // A write of 1 to 128 is taken once the model is idle
      if (step_load && step_data != 0 && step_data <= 8'd128) begin
        load_pending <= 1'b1;
        load_step    <= step_data;
      end

      case (phase)

        M_IDLE: begin
          refer <= 1'b0;
          if (load_pending) begin
            load_pending <= 1'b0;
            start_learn(BAND_UP, REFERENCE_BAND, REFERENCE_WORD, REFERENCE_WORD - {load_step, 2'b00});
          end else if (start && learn) begin
            start_learn(move, band_in, word_in, word_pair);
          end else if (start) begin
            start_map(move, band_in, word_in);
          end
        end

        // ------------------------------------------------------------------
        // Map: shape at the source, offset, search on the band reached
        // ------------------------------------------------------------------
        M_SOURCE: begin
          shaped <= !shaped;
          if (shaped) begin
            target  <= shape_value;
            product <= '0;
            count   <= 4'd12;
            phase   <= M_OFFSET;
          end
        end

        M_OFFSET: begin
          count <= count - 1'b1;
          if (count != 0) begin
            product <= (product << 1) + (kappa[count - 1'b1] ? 25'(ratio) : 25'd0);
          end else begin
            case (map_move)
              BAND_UP:    begin target <= target - shift; band_out <= source_band + 5'd1; end
              BAND_DOWN:  begin target <= target + shift; band_out <= source_band - 5'd1; end
              MODULUS_UP: target <= target + shift;
              default:    target <= target - shift;
            endcase
            word_out   <= '0;
            search_bit <= 4'd9;
            phase      <= M_SEARCH;
          end
        end

        // Largest word whose shape is at most the target, one bit a cycle
        M_SEARCH: begin
          shaped <= !shaped;
          if (shaped) begin
            if (shape_value <= target) word_out <= trial;
            search_bit <= search_bit - 1'b1;
            if (search_bit == 0) phase <= M_DONE;
          end
        end

        M_DONE: begin
          shaped <= !shaped;
          beyond <= target < 0 || target > shape_value;
          if (shaped && refer) begin
            step_mapped <= 8'((REFERENCE_WORD - word_out + 10'd2) >> 2);
            referred    <= 1'b1;
            phase       <= M_IDLE;
          end else if (shaped) begin
            done  <= 1'b1;
            phase <= M_IDLE;
          end
        end

        // ------------------------------------------------------------------
        // Learn: shape difference of the pair over the band or modulus ratio
        // ------------------------------------------------------------------
        M_PAIR_LOW: begin
          shaped <= !shaped;
          if (shaped) begin
            pair_shape <= shape_value;
            phase      <= M_PAIR_HIGH;
          end
        end

        M_PAIR_HIGH: begin
          shaped <= !shaped;
          if (shaped) begin
            target   <= map_move[1] ? shape_value - pair_shape : pair_shape - shape_value;
            count    <= 4'd13;
            quotient <= '0;
            phase    <= M_KAPPA;
          end
        end

        // A difference of zero or less, or a quotient of 4096 or more, is a
        // failed pair, and so is a kappa outside 0.5 to 2. Either way the
        // reference step is then mapped again with the kappa in use.
        M_KAPPA: begin
          count <= count - 1'b1;
          if (count == 4'd13) begin
            partial <= target[15:2];
            if (target <= 0 || 13'(target[14:2]) >= ratio || target[15]) count <= '0;
          end else if (count != 0) begin
            if (remainder >= 15'(ratio)) begin
              partial                 <= 14'(remainder - 15'(ratio));
              quotient[count - 1'b1] <= 1'b1;
            end else begin
              partial <= remainder[13:0];
            end
          end
          if (count == 0) begin
            if (quotient >= 12'(KAPPA_MIN) && quotient <= 12'(KAPPA_MAX)) kappa <= quotient;
            refer <= 1'b1;
            start_map(BAND_UP, REFERENCE_BAND, REFERENCE_WORD);
          end
        end

        default: phase <= M_IDLE;
      endcase
    end
  end

  // The tables give the reference step at a kappa of one until the first learn
  assign band_step = referred ? step_mapped : band_step_reset;

endmodule
