// -----------------------------------------------------------------------------
// pll_ctrl.sv   Start-up, band search and lock detection
// -----------------------------------------------------------------------------

module pll_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb_count,
  input  logic       outside,
  input  logic       spi_sclk, spi_csn, spi_mosi,
  output logic       spi_miso,
  output logic       bias_en, fast, vco_en, cp_en, preset,
  output logic [2:0] band, trim,
  output logic       lock, cal_fail
);

`include "pll_ctrl_trim.svh"

// =============================================================================
// Timing and thresholds
// =============================================================================

localparam int         BIAS_FAST_CYCLES   = 24;
localparam int         BIAS_SETTLE_CYCLES = 8;
localparam int         OSC_START_CYCLES   = 16;
localparam int         SEARCH_CYCLES      = 64;
localparam int         CHANGE_CYCLES      = 4;
localparam int         WAIT_CYCLES        = 8;
localparam int         COUNT_CYCLES       = 96;
localparam int         SET_CYCLES         = 4;
localparam int         LOCK_TIMEOUT       = 256;
localparam int         LOCK_RUN           = 16;
localparam int         DROP_SAMPLES       = 4;
localparam int         STOP_PERIODS       = 8;
localparam logic [8:0] FAST_LIMIT         = 9'd194;

// Register addresses
localparam logic [6:0] ADDR_CTRL   = 7'h00;
localparam logic [6:0] ADDR_BAND   = 7'h01;
localparam logic [6:0] ADDR_TRIM   = 7'h02;
localparam logic [6:0] ADDR_STATUS = 7'h04;
localparam logic [6:0] ADDR_COUNT  = 7'h05;
localparam logic [3:0] PAGE_TABLE  = 4'h1;

typedef enum logic [3:0] {
  IDLE         = 4'd0,
  BIAS_FAST    = 4'd1,
  BIAS_SETTLE  = 4'd2,
  OSC_START    = 4'd3,
  SEARCH_START = 4'd4,
  BAND_CHANGE  = 4'd5,
  BAND_WAIT    = 4'd6,
  COUNT        = 4'd7,
  BAND_SET     = 4'd8,
  TRACK        = 4'd9,
  FAILED       = 4'd10,
  REF_LOST     = 4'd11
} state_t;

function automatic logic [7:0] to_gray(input logic [7:0] binary);
  return binary ^ (binary >> 1);
endfunction

function automatic logic [7:0] from_gray(input logic [7:0] gray);
  logic [7:0] binary;
  binary[7] = gray[7];
  for (int i = 6; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
  return binary;
endfunction

function automatic logic [4:0] ones(input logic [15:0] bits);
  logic [4:0] total;
  total = '0;
  for (int i = 0; i < 16; i++) total = total + 5'(bits[i]);
  return total;
endfunction

// =============================================================================
// Reset synchronisers
// =============================================================================

logic [1:0] reset_chain;
logic       reset_n;

always_ff @(posedge clk or negedge rst_n)
  if (!rst_n) reset_chain <= '0;
  else        reset_chain <= {reset_chain[0], 1'b1};

assign reset_n = reset_chain[1];

logic [1:0] fb_reset_chain;
logic       fb_reset_n;

always_ff @(posedge fb_count or negedge rst_n)
  if (!rst_n) fb_reset_chain <= '0;
  else        fb_reset_chain <= {fb_reset_chain[0], 1'b1};

assign fb_reset_n = fb_reset_chain[1];

// =============================================================================
// fb_count domain
// =============================================================================

// Edge counters
logic [7:0] rise_binary, rise_gray;
logic [7:0] fall_binary, fall_gray;

always_ff @(posedge fb_count or negedge fb_reset_n)
  if (!fb_reset_n) begin
    rise_binary <= '0;
    rise_gray   <= '0;
  end else begin
    rise_binary <= rise_binary + 8'd1;
    rise_gray   <= to_gray(rise_binary + 8'd1);
  end

always_ff @(negedge fb_count or negedge fb_reset_n)
  if (!fb_reset_n) begin
    fall_binary <= '0;
    fall_gray   <= '0;
  end else begin
    fall_binary <= fall_binary + 8'd1;
    fall_gray   <= to_gray(fall_binary + 8'd1);
  end

// Reference watchdog
//
// Eight fb_count periods without a heartbeat step (three of them in the
// synchroniser and edge detection) set ref_stopped, which gates lock and cp_en
// at the outputs because clk may be dead. It clears only after the heartbeat
// returns and stop_ack shows that the clk domain has dropped both, so only
// synchronised single bits and Gray codes cross.
logic [1:0] heartbeat;
logic [1:0] beat_meta, beat_sync, beat_last;
logic       ack_meta, ack_sync;
logic [2:0] missed;
logic       ref_stopped;
logic       stop_ack;
logic       beat_seen;

assign beat_seen = beat_sync != beat_last;

always_ff @(posedge fb_count or negedge fb_reset_n)
  if (!fb_reset_n) begin
    beat_meta   <= '0;
    beat_sync   <= '0;
    beat_last   <= '0;
    ack_meta    <= 1'b0;
    ack_sync    <= 1'b0;
    missed      <= '0;
    ref_stopped <= 1'b0;
  end else begin
    beat_meta <= heartbeat;
    beat_sync <= beat_meta;
    beat_last <= beat_sync;
    ack_meta  <= stop_ack;
    ack_sync  <= ack_meta;

    if (beat_seen)
      missed <= '0;
    else if (missed != 3'(STOP_PERIODS - 3))
      missed <= missed + 3'd1;

    if (!ref_stopped && !beat_seen && missed == 3'(STOP_PERIODS - 4))
      ref_stopped <= 1'b1;
    else if (ref_stopped && beat_seen && ack_sync)
      ref_stopped <= 1'b0;
  end

// =============================================================================
// clk domain inputs
// =============================================================================

// Heartbeat
always_ff @(posedge clk or negedge reset_n)
  if (!reset_n) heartbeat <= '0;
  else          heartbeat <= {heartbeat[0], ~heartbeat[1]};

// Synchronisers
logic [7:0] rise_meta, rise_sync, fall_meta, fall_sync;
logic       stop_meta, stop_sync;
logic [1:0] outside_chain;
logic [2:0] sclk_chain;
logic [1:0] csn_chain, mosi_chain;

always_ff @(posedge clk or negedge reset_n)
  if (!reset_n) begin
    rise_meta     <= '0;
    rise_sync     <= '0;
    fall_meta     <= '0;
    fall_sync     <= '0;
    stop_meta     <= 1'b0;
    stop_sync     <= 1'b0;
    stop_ack      <= 1'b0;
    outside_chain <= '1;
    sclk_chain    <= '0;
    csn_chain     <= '1;
    mosi_chain    <= '0;
  end else begin
    rise_meta     <= rise_gray;
    rise_sync     <= rise_meta;
    fall_meta     <= fall_gray;
    fall_sync     <= fall_meta;
    stop_meta     <= ref_stopped;
    stop_sync     <= stop_meta;
    stop_ack      <= stop_sync;
    outside_chain <= {outside_chain[0], outside};
    sclk_chain    <= {sclk_chain[1:0], spi_sclk};
    csn_chain     <= {csn_chain[0], spi_csn};
    mosi_chain    <= {mosi_chain[0], spi_mosi};
  end

logic       outside_sync;
logic [7:0] rise_edges, fall_edges;

assign outside_sync = outside_chain[1];
assign rise_edges   = from_gray(rise_sync);
assign fall_edges   = from_gray(fall_sync);

// =============================================================================
// Registers
// =============================================================================

logic       enable, auto_recal, manual_band, manual_trim, restart;
logic [2:0] band_manual, trim_manual;
logic [2:0] trim_table [8];
logic       write_strobe;
logic [6:0] address;
logic [4:0] write_data;

always_ff @(posedge clk or negedge reset_n)
  if (!reset_n) begin
    enable        <= 1'b1;
    auto_recal    <= 1'b1;
    manual_band   <= 1'b0;
    manual_trim   <= 1'b0;
    restart       <= 1'b0;
    band_manual   <= 3'd0;
    trim_manual   <= 3'd4;
    trim_table[0] <= TRIM_DEFAULT_0;
    trim_table[1] <= TRIM_DEFAULT_1;
    trim_table[2] <= TRIM_DEFAULT_2;
    trim_table[3] <= TRIM_DEFAULT_3;
    trim_table[4] <= TRIM_DEFAULT_4;
    trim_table[5] <= TRIM_DEFAULT_5;
    trim_table[6] <= TRIM_DEFAULT_6;
    trim_table[7] <= TRIM_DEFAULT_7;
  end else begin
    restart <= 1'b0;

    if (write_strobe) begin
      case (address)
        ADDR_CTRL: begin
          enable      <= write_data[0];
          auto_recal  <= write_data[1];
          manual_band <= write_data[2];
          manual_trim <= write_data[3];
          restart     <= write_data[4];
        end
        ADDR_BAND: band_manual <= write_data[2:0];
        ADDR_TRIM: trim_manual <= write_data[2:0];
        default:
          if (address[6:3] == PAGE_TABLE)
            trim_table[address[2:0]] <= write_data[2:0];
      endcase
    end
  end

// =============================================================================
// Sequencer
// =============================================================================

state_t      state, state_next;
logic [7:0]  timer, timer_next;
logic [2:0]  search_code, search_bit;
logic [2:0]  trial_code;
logic        second_search, search_begin, fresh_search;
logic [7:0]  rise_start, fall_start;
logic [8:0]  count_total, last_count;
logic        lock_reg, lock_next, lock_seen;
logic [4:0]  low_run, low_run_next;
logic [14:0] history;
logic [15:0] history_next;
logic        cp_en_reg;
logic [2:0]  band_choice;

// Each decision counts on the band just faster than the split its bit makes
// (bit clear, lower bits set). Judged there against FAST_LIMIT, the search
// ends on the nearest band rather than on the slowest band still fast.
assign trial_code  = search_code | ((3'd1 << search_bit) - 3'd1);
assign count_total = {1'b0, rise_edges - rise_start} + {1'b0, fall_edges - fall_start};
assign band_choice = manual_band ? band_manual : search_code;

// Lock detector
always_comb begin
  history_next = {history, outside_sync};

  if (outside_sync)
    low_run_next = '0;
  else if (low_run != 5'(LOCK_RUN))
    low_run_next = low_run + 5'd1;
  else
    low_run_next = low_run;

  if (!lock_reg)
    lock_next = low_run_next == 5'(LOCK_RUN);
  else
    lock_next = ones(history_next) < 5'(DROP_SAMPLES);
end

// Next state
always_comb begin
  state_next   = state;
  timer_next   = timer == '0 ? '0 : timer - 8'd1;
  search_begin = 1'b0;
  fresh_search = 1'b0;

  case (state)
    IDLE:
      if (enable) begin
        state_next = BIAS_FAST;
        timer_next = 8'(BIAS_FAST_CYCLES - 1);
      end

    BIAS_FAST:
      if (timer == '0) begin
        state_next = BIAS_SETTLE;
        timer_next = 8'(BIAS_SETTLE_CYCLES - 1);
      end

    BIAS_SETTLE:
      if (timer == '0) begin
        state_next = OSC_START;
        timer_next = 8'(OSC_START_CYCLES - 1);
      end

    OSC_START:
      if (timer == '0) begin
        state_next   = SEARCH_START;
        timer_next   = 8'(SEARCH_CYCLES - 1);
        search_begin = 1'b1;
        fresh_search = 1'b1;
      end

    SEARCH_START:
      if (timer == '0) begin
        if (manual_band) begin
          state_next = BAND_SET;
          timer_next = 8'(SET_CYCLES - 1);
        end else begin
          state_next = BAND_CHANGE;
          timer_next = 8'(CHANGE_CYCLES - 1);
        end
      end

    BAND_CHANGE:
      if (timer == '0) begin
        state_next = BAND_WAIT;
        timer_next = 8'(WAIT_CYCLES - 1);
      end

    BAND_WAIT:
      if (timer == '0) begin
        state_next = COUNT;
        timer_next = 8'(COUNT_CYCLES - 1);
      end

    COUNT:
      if (timer == '0) begin
        if (search_bit == '0) begin
          state_next = BAND_SET;
          timer_next = 8'(SET_CYCLES - 1);
        end else begin
          state_next = BAND_CHANGE;
          timer_next = 8'(CHANGE_CYCLES - 1);
        end
      end

    BAND_SET:
      if (timer == '0) begin
        state_next = TRACK;
        timer_next = 8'(LOCK_TIMEOUT - 1);
      end

    TRACK:
      if (lock_reg && !lock_next && auto_recal) begin
        state_next   = SEARCH_START;
        timer_next   = 8'(SEARCH_CYCLES - 1);
        search_begin = 1'b1;
        fresh_search = 1'b1;
      end else if (timer == '0 && !lock_seen && !lock_next) begin
        if (second_search) begin
          state_next = FAILED;
        end else begin
          state_next   = SEARCH_START;
          timer_next   = 8'(SEARCH_CYCLES - 1);
          search_begin = 1'b1;
        end
      end

    FAILED:
      ;  // held until restart

    REF_LOST:
      if (!stop_sync) begin
        state_next   = SEARCH_START;
        timer_next   = 8'(SEARCH_CYCLES - 1);
        search_begin = 1'b1;
        fresh_search = 1'b1;
      end

    default: begin
      state_next = IDLE;
      timer_next = '0;
    end
  endcase

  // Overrides
  if (!enable) begin
    state_next   = IDLE;
    timer_next   = '0;
    search_begin = 1'b0;
  end else if (stop_sync && state >= SEARCH_START && state != FAILED) begin
    state_next   = REF_LOST;
    timer_next   = '0;
    search_begin = 1'b0;
  end else if (restart && state >= SEARCH_START) begin
    state_next   = SEARCH_START;
    timer_next   = 8'(SEARCH_CYCLES - 1);
    search_begin = 1'b1;
    fresh_search = 1'b1;
  end
end

always_ff @(posedge clk or negedge reset_n)
  if (!reset_n) begin
    state         <= IDLE;
    timer         <= '0;
    search_code   <= '0;
    search_bit    <= 3'd2;
    second_search <= 1'b0;
    rise_start    <= '0;
    fall_start    <= '0;
    last_count    <= '0;
    lock_reg      <= 1'b0;
    lock_seen     <= 1'b0;
    low_run       <= '0;
    history       <= '0;
  end else begin
    state <= state_next;
    timer <= timer_next;

    // Search
    if (search_begin || state_next == IDLE) begin
      search_code   <= '0;
      search_bit    <= 3'd2;
      second_search <= search_begin && !fresh_search;
    end

    if (state_next == COUNT && state != COUNT) begin
      rise_start <= rise_edges;
      fall_start <= fall_edges;
    end

    if (state == COUNT && timer == '0) begin
      last_count  <= count_total;
      search_code <= search_code | (count_total > FAST_LIMIT ? 3'd1 << search_bit : 3'd0);
      if (search_bit != '0)
        search_bit <= search_bit - 3'd1;
    end

    // Lock
    if (state == TRACK && state_next == TRACK) begin
      low_run  <= low_run_next;
      history  <= history_next[14:0];
      lock_reg <= lock_next;
      if (lock_next)
        lock_seen <= 1'b1;
    end else begin
      low_run   <= '0;
      history   <= '0;
      lock_reg  <= 1'b0;
      lock_seen <= 1'b0;
    end
  end

// =============================================================================
// Outputs
// =============================================================================

// Enables of each state: bias_en, fast, vco_en, preset, search band
logic [4:0] enables;
logic       bias_next, fast_next, vco_next, preset_next, trial_next;

always_comb
  case (state_next)
    BIAS_FAST:    enables = {1'b1, 1'b1, 1'b0, 1'b1, 1'b1};
    BIAS_SETTLE:  enables = {1'b1, 1'b0, 1'b0, 1'b1, 1'b1};
    OSC_START:    enables = {1'b1, 1'b0, 1'b1, 1'b1, 1'b1};
    SEARCH_START: enables = {1'b1, 1'b1, 1'b1, 1'b1, 1'b1};
    BAND_CHANGE:  enables = {1'b1, 1'b1, 1'b1, 1'b1, 1'b1};
    BAND_WAIT:    enables = {1'b1, 1'b1, 1'b1, 1'b1, 1'b1};
    COUNT:        enables = {1'b1, 1'b0, 1'b1, 1'b1, 1'b1};
    BAND_SET:     enables = {1'b1, 1'b1, 1'b1, 1'b1, 1'b0};
    TRACK:        enables = {1'b1, 1'b0, 1'b1, 1'b0, 1'b0};
    FAILED:       enables = {1'b1, 1'b0, 1'b1, 1'b1, 1'b0};
    REF_LOST:     enables = {1'b1, 1'b0, 1'b1, 1'b0, 1'b0};
    default:      enables = {1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
  endcase

assign {bias_next, fast_next, vco_next, preset_next, trial_next} = enables;

always_ff @(posedge clk or negedge reset_n)
  if (!reset_n) begin
    bias_en   <= 1'b0;
    fast      <= 1'b0;
    vco_en    <= 1'b0;
    preset    <= 1'b0;
    cp_en_reg <= 1'b0;
    cal_fail  <= 1'b0;
    band      <= '0;
    trim      <= '0;
  end else begin
    bias_en   <= bias_next;
    fast      <= fast_next;
    vco_en    <= vco_next;
    preset    <= preset_next;
    cp_en_reg <= state_next == TRACK;
    cal_fail  <= state_next == FAILED;
    band      <= trial_next && !manual_band ? trial_code : band_choice;
    trim      <= manual_trim ? trim_manual : trim_table[band];
  end

// The watchdog gates these two without clk, which may have stopped.
assign lock  = lock_reg  & ~ref_stopped;
assign cp_en = cp_en_reg & ~ref_stopped;

// =============================================================================
// SPI port
// =============================================================================

logic        sclk_rise, sclk_fall, csn_sync, mosi_sync;
logic [4:0]  bit_count;
logic [6:0]  shift_in;
logic [15:0] shift_out;
logic        reading;
logic [15:0] read_data;
logic        command_read;
logic [6:0]  command_address;
logic        table_read;
logic [2:0]  table_entry;

assign sclk_rise       = sclk_chain[1] & ~sclk_chain[2];
assign sclk_fall       = ~sclk_chain[1] & sclk_chain[2];
assign csn_sync        = csn_chain[1];
assign mosi_sync       = mosi_chain[1];
assign command_read    = shift_in[6];
assign command_address = {shift_in[5:0], mosi_sync};
assign table_read      = command_address[6:3] == PAGE_TABLE;
assign table_entry     = trim_table[command_address[2:0]];

// Read mux
always_comb begin
  read_data = '0;
  case (command_address)
    ADDR_CTRL:   read_data = {12'd0, manual_trim, manual_band, auto_recal, enable};
    ADDR_BAND:   read_data = {13'd0, band_manual};
    ADDR_TRIM:   read_data = {13'd0, trim_manual};
    ADDR_STATUS: read_data = {lock_reg, cal_fail, second_search, 1'b0, state,
                              1'b0, trim, 1'b0, band};
    ADDR_COUNT:  read_data = {7'd0, last_count};
    default:
      if (table_read)
        read_data = {13'd0, table_entry};
  endcase
end

always_ff @(posedge clk or negedge reset_n)
  if (!reset_n) begin
    bit_count     <= '0;
    shift_in      <= '0;
    shift_out     <= '0;
    reading       <= 1'b0;
    address       <= '0;
    spi_miso      <= 1'b0;
    write_strobe  <= 1'b0;
    write_data    <= '0;
  end else begin
    write_strobe <= 1'b0;

    if (csn_sync) begin
      bit_count <= '0;
      reading   <= 1'b0;
      spi_miso  <= 1'b0;
    end else begin
      if (sclk_rise && bit_count != 5'd24) begin
        bit_count <= bit_count + 5'd1;
        shift_in  <= {shift_in[5:0], mosi_sync};

        if (bit_count == 5'd7) begin
          reading   <= command_read;
          address   <= command_address;
          shift_out <= read_data;
        end

        if (bit_count == 5'd23 && !reading) begin
          write_strobe <= 1'b1;
          write_data   <= {shift_in[3:0], mosi_sync};
        end
      end

      // Data leaves on the falling edge after the command byte
      if (sclk_fall && reading && bit_count >= 5'd8 && bit_count != 5'd24) begin
        spi_miso  <= shift_out[15];
        shift_out <= {shift_out[14:0], 1'b0};
      end
    end
  end

endmodule
