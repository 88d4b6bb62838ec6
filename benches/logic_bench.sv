// -----------------------------------------------------------------------------
// logic_bench.sv   Self-checking bench of pll_ctrl around the model
// -----------------------------------------------------------------------------

module logic_bench;

  timeunit 1s;
  timeprecision 1fs;

  import limtank_params::*;

  localparam real STEP         = 50e-12;
  localparam real RATIO        = 32.0;
  localparam real WINDOW_LOW   = 0.45;     // pump output window (V)
  localparam real WINDOW_HIGH  = 1.25;
  localparam real SPARE        = 20e6;     // least reach beyond the target (Hz)
  localparam real LOCK_LIMIT   = 20e-6;    // lock from release, far past the 10 us budget
  localparam real FAIL_LIMIT   = 60e-6;    // cal_fail from release at 100 MHz, two searches
  localparam real HOLD         = 0.5e-6;   // lock held after it is first asserted
  localparam real SCLK_HALF    = 125e-9;   // 4 MHz
  localparam int  RESET_CYCLES = 4;
  localparam int  STOP_CYCLES  = 50;
  localparam int  STOP_PERIODS = 8;        // watchdog periods of fb_count to drop lock and cp_en

  localparam logic [6:0] CTRL   = 7'h00;
  localparam logic [6:0] BAND   = 7'h01;
  localparam logic [6:0] TRIM   = 7'h02;
  localparam logic [6:0] STATUS = 7'h04;
  localparam logic [6:0] COUNT  = 7'h05;
  localparam logic [6:0] TABLE  = 7'h08;

  localparam logic [15:0] ENABLE     = 16'h0001;
  localparam logic [15:0] AUTO_RECAL = 16'h0002;
  localparam logic [15:0] MANUAL     = 16'h000c;     // manual band and manual trim
  localparam logic [15:0] RESTART    = 16'h0010;

  localparam logic [3:0]  TRACK      = 4'd9;
  localparam logic [3:0]  FAILED     = 4'd10;

  // ===========================================================================
  // Model
  // ===========================================================================

  logic       ref_in, rst_n, spi_sclk, spi_csn, spi_mosi, spi_miso, lock, cal_fail;
  logic       bypass, manual_bias_en, manual_fast, manual_vco_en, manual_cp_en, manual_preset;
  logic [2:0] manual_band, manual_trim;
  logic       load, load_filter, load_running;
  real        load_vctrl, load_c1, load_count, shift;
  logic       bias_en, fast, vco_en, cp_en, preset, clk, ref_clk, fb, fb_count, outside;
  logic [2:0] band, trim;
  real        vctrl, vc1, vctrl_area, frequency;

  limtank_model #(.STEP(STEP)) model (.*);

  initial begin
    {ref_in, rst_n, spi_sclk, spi_mosi, load, load_filter, load_running} = '0;
    spi_csn = 1'b1;
    {bypass, manual_bias_en, manual_fast, manual_vco_en, manual_cp_en, manual_preset} = '0;
    {manual_band, manual_trim} = '0;
    load_vctrl = 0.0;
    load_c1    = 0.0;
    load_count = 0.0;
    shift      = 0.0;
  end

  // ===========================================================================
  // Reference, load and SPI
  // ===========================================================================

  int unsigned reference_generation;
  real         period;

  task automatic start_reference(real hertz);
    automatic int unsigned mine;
    automatic real         first_rise = $realtime + 1e-9;

    reference_generation++;
    mine   = reference_generation;
    period = 1.0 / hertz;
    fork
      for (longint k = 0; mine == reference_generation; k++) begin
        #(first_rise + k * 0.5 / hertz - $realtime);
        if (mine == reference_generation) ref_in = k % 2 == 0;
      end
    join_none
  endtask

  task automatic stop_reference();
    reference_generation++;
    ref_in = 1'b0;
  endtask

  task automatic pulse_load();
    load = 1'b1;
    #(1e-9);
    load = 1'b0;
  endtask

  // Mode 0, 24 bits: read flag, address, data, MSB first
  task automatic spi(input logic read, input logic [6:0] address, input logic [15:0] data, output logic [15:0] answer);
    automatic logic [23:0] frame = {read, address, data};

    answer  = '0;
    spi_csn = 1'b0;
    for (int i = 23; i >= 0; i--) begin
      spi_mosi = frame[i];
      #(SCLK_HALF);
      spi_sclk = 1'b1;
      if (i < 16) answer[i] = spi_miso;
      #(SCLK_HALF);
      spi_sclk = 1'b0;
    end
    #(SCLK_HALF);
    spi_csn  = 1'b1;
    spi_mosi = 1'b0;
    #(4 * SCLK_HALF);
  endtask

  task automatic spi_write(input logic [6:0] address, input logic [15:0] data);
    logic [15:0] ignored;
    spi(1'b0, address, data, ignored);
  endtask

  task automatic spi_read(input logic [6:0] address, output logic [15:0] data);
    spi(1'b1, address, 16'd0, data);
  endtask

  // ===========================================================================
  // Observers and case records
  // ===========================================================================

  int    cases, failures;
  string problems;
  real   released, worst_lock;
  int    lock_rises, releases, search_starts;
  real   lock_at, lock_fell_at, cp_en_fell_at, fail_at, clk_edge_at;

  always @(posedge lock)    begin lock_rises++; lock_at = $realtime; end
  always @(negedge lock)    lock_fell_at = $realtime;
  always @(posedge cp_en)   releases++;
  always @(negedge cp_en)   cp_en_fell_at = $realtime;
  always @(posedge cal_fail) fail_at = $realtime;
  always @(posedge preset)  search_starts++;
  always @(posedge clk or negedge clk) clk_edge_at = $realtime;

  // fb_count edges while the reference is stopped, which clock the watchdog
  real count_edges [$];
  bit  watching;
  always @(posedge fb_count) if (watching) count_edges.push_back($realtime);

  task automatic clear_records();
    lock_rises    = 0;
    releases      = 0;
    search_starts = 0;
    lock_at       = -1.0;
    lock_fell_at  = -1.0;
    cp_en_fell_at = -1.0;
    fail_at       = -1.0;
  endtask

  task automatic require(bit good, string what);
    if (!good) problems = problems == "" ? what : {problems, "; ", what};
  endtask

  task automatic close_case(string name, string figures);
    cases++;
    if (problems == "") $display("case %-34s pass  %s", name, figures);
    else begin
      failures++;
      $display("case %-34s FAIL  %s (%s)", name, problems, figures);
    end
    problems = "";
  endtask

  // Reach of a band beyond the target over the pump window (Hz), negative when short
  function automatic real reach(int code, real target);
    real top    = tuning(code, WINDOW_LOW) + shift - target;
    real bottom = target - tuning(code, WINDOW_HIGH) - shift;
    return top < bottom ? top : bottom;
  endfunction

  // Distance of a band from the target at vmid (Hz)
  function automatic real distance(int code, real target);
    automatic real gap = tuning(code, value("vmid_v")) - target;
    return gap < 0.0 ? -gap : gap;
  endfunction

  function automatic int nearest_band(real target);
    automatic int best = 0;
    for (int b = 1; b < BANDS; b++)
      if (distance(b, target) < distance(best, target)) best = b;
    return best;
  endfunction

  // ===========================================================================
  // Sequences
  // ===========================================================================

  // Uncharged filter and references, logic released after a few reference cycles
  task automatic cold_start(real hertz, int phase);
    stop_reference();
    rst_n      = 1'b0;
    load_vctrl = 0.0;
    load_c1    = 0.0;
    load_count = phase * 16.0;
    pulse_load();
    start_reference(hertz);
    #(RESET_CYCLES * period);
    clear_records();
    rst_n    = 1'b1;
    released = $realtime;
  endtask

  task automatic await_lock(real limit);
    automatic real start = $realtime;
    while (!lock && !cal_fail && $realtime - start < limit) #(10e-9);
  endtask

  task automatic await_fail(real limit);
    automatic real start = $realtime;
    while (!cal_fail && $realtime - start < limit) #(10e-9);
  endtask

  // Lock in the first search, no cal_fail, reach to spare, lock held
  task automatic check_lock(real hertz, real since, output real lock_time);
    automatic real spare = reach(int'(band), RATIO * hertz);

    require(lock, "no lock");
    require(!cal_fail, "cal_fail");
    require(releases == 1, $sformatf("pump released %0d times, not once", releases));
    require(spare >= SPARE, $sformatf("band %0d reaches %.1f MHz", band, spare * 1e-6));
    lock_time = lock ? lock_at - since : 1.0 / 0.0;
    if (lock) begin
      #(HOLD);
      require(lock && !cal_fail, "lock not held");
    end
  endtask

  // ===========================================================================
  // Cases
  // ===========================================================================

  task automatic cold_start_sweep();
    real hertz, lock_time;
    real named [2] = '{125.78e6, 123.25e6};

    worst_lock = 0.0;
    for (int i = 0; i < 42; i++)
      for (int phase = 0; phase < 4; phase++) begin
        hertz = i < 40 ? 121.9e6 + (128.1e6 - 121.9e6) * i / 39 : named[i - 40];
        cold_start(hertz, phase);
        await_lock(LOCK_LIMIT);
        check_lock(hertz, released, lock_time);
        if (lock_time < LOCK_LIMIT && lock_time > worst_lock) worst_lock = lock_time;
        close_case($sformatf("cold_start %.3f MHz phase %0d", hertz * 1e-6, phase),
                   $sformatf("band %0d, lock %.3f us, reach %.1f MHz", band, lock_time * 1e6,
                             reach(int'(band), RATIO * hertz) * 1e-6));
      end
  endtask

  // Two searches, cal_fail, pump off, then a restart on a mended range
  task automatic range_out_of_reach(real moved);
    real         lock_time, start;
    int          searches;
    logic [15:0] status;

    shift = moved;
    cold_start(125e6, 0);
    await_fail(FAIL_LIMIT);
    require(cal_fail, "no cal_fail");
    require(releases == 2, $sformatf("pump released %0d times, not twice", releases));
    require(lock_rises == 0, "lock asserted");
    #(2e-6);
    require(cal_fail && !cp_en && releases == 2, "pump released again after cal_fail");
    spi_read(STATUS, status);
    require(status[11:8] == FAILED && status[14], $sformatf("status %h, not a held failure", status));

    searches = releases;
    shift    = 0.0;
    spi_write(CTRL, ENABLE | AUTO_RECAL | RESTART);
    clear_records();
    start = $realtime;
    await_lock(LOCK_LIMIT);
    check_lock(125e6, start, lock_time);
    close_case($sformatf("range moved %s%.0f MHz", moved > 0 ? "+" : "", moved * 1e-6),
               $sformatf("pump released %0d times, restart lock %.3f us", searches, lock_time * 1e6));
  endtask

  task automatic reference_out_of_reach(real hertz);
    cold_start(hertz, 1);
    await_fail(FAIL_LIMIT);
    require(cal_fail, "no cal_fail");
    require(lock_rises == 0, "false lock");
    #(1e-6);
    require(!cp_en && lock_rises == 0, "pump on or lock after cal_fail");
    close_case($sformatf("reference %.0f MHz", hertz * 1e-6),
               $sformatf("cal_fail %.3f us after release", (fail_at - released) * 1e6));
  endtask

  task automatic reference_stop();
    real  lock_time, last_edge, held, lock_delay, cp_en_delay, returned, deadline;

    cold_start(125e6, 2);
    await_lock(LOCK_LIMIT);
    #(1e-6);
    require(lock && cp_en, "lock or cp_en low before the stop");

    lock_fell_at  = -1.0;
    cp_en_fell_at = -1.0;
    count_edges.delete();
    watching = 1'b1;
    #(2 * period);
    stop_reference();
    #(STOP_CYCLES * period);
    watching    = 1'b0;
    last_edge   = clk_edge_at;
    lock_delay  = lock_fell_at - last_edge;
    cp_en_delay = cp_en_fell_at - last_edge;
    held        = vctrl;

    // Deadline at the watchdog's 8th fb_count period after the last clk edge
    deadline = 1.0 / 0.0;
    foreach (count_edges[k])
      if (k >= STOP_PERIODS - 1 && count_edges[k - STOP_PERIODS + 1] > last_edge && count_edges[k] < deadline)
        deadline = count_edges[k];
    require(!lock && !cp_en, "lock or cp_en still high");
    require(lock_fell_at < 0 || lock_fell_at <= deadline,
            $sformatf("lock dropped %.1f ns after the last clk edge", lock_delay * 1e9));
    require(cp_en_fell_at < 0 || cp_en_fell_at <= deadline,
            $sformatf("cp_en dropped %.1f ns after the last clk edge", cp_en_delay * 1e9));

    clear_records();
    returned = $realtime;
    start_reference(125e6);
    await_lock(LOCK_LIMIT);
    require(search_starts == 1, $sformatf("%0d searches after the reference returned", search_starts));
    check_lock(125e6, returned, lock_time);
    close_case("reference stopped 50 cycles",
               $sformatf("lock off %.1f ns, cp_en off %.1f ns, limit %.1f ns, vctrl %.3f V, lock again %.3f us",
                         lock_delay * 1e9, cp_en_delay * 1e9, (deadline - last_edge) * 1e9, held, lock_time * 1e6));
  endtask

  // Reference that puts the target on a band's own frequency at vmid, nearest 125 MHz, so the
  // nearest band is a clear choice and a preset left short of vmid moves the search off it
  function automatic real centred_reference();
    automatic real best = 0.0;
    for (int b = 0; b < BANDS; b++) begin
      automatic real hertz = tuning(b, value("vmid_v")) / RATIO;
      if (hertz >= 121.9e6 && hertz <= 128.1e6 && (hertz - 125e6) ** 2 < (best - 125e6) ** 2) best = hertz;
    end
    return best;
  endfunction

  // C1 and vctrl held at a rail until the new search starts
  task automatic search_from_rail(real rail, bit by_restart);
    real   hertz = centred_reference();
    real   lock_time, start;
    int    best;
    string how;

    if (hertz == 0.0) begin
      require(1'b0, "no band's vmid frequency lies in the reference range");
      close_case($sformatf("search from %.2f V", rail), "");
      return;
    end
    cold_start(hertz, 3);
    await_lock(LOCK_LIMIT);
    require(lock, "no lock before the rail");
    #(1e-6);

    if (by_restart) spi_write(CTRL, ENABLE);
    clear_records();
    load_vctrl  = rail;
    load_c1     = rail;
    load_filter = 1'b1;
    if (by_restart) spi_write(CTRL, ENABLE | RESTART);
    start = $realtime;
    while (search_starts == 0 && $realtime - start < LOCK_LIMIT) @(posedge clk);
    load_filter = 1'b0;
    start = $realtime;
    require(search_starts == 1, "no search started");

    await_lock(LOCK_LIMIT);
    best = nearest_band(RATIO * hertz);
    require(int'(band) == best, $sformatf("band %0d, nearest %0d", band, best));
    check_lock(hertz, start, lock_time);
    if (by_restart) spi_write(CTRL, ENABLE | AUTO_RECAL);
    if (by_restart) how = "restart";
    else            how = "auto_recal";
    close_case($sformatf("search from %.2f V (%s)", rail, how),
               $sformatf("reference %.3f MHz, band %0d, lock %.3f us", hertz * 1e-6, band, lock_time * 1e6));
  endtask

  task automatic reset_mid_search();
    real lock_time;

    cold_start(125e6, 1);
    #(3.5e-6);
    require(search_starts == 1 && !cp_en, "not in the search at 3.5 us");
    rst_n = 1'b0;
    #(1e-9);
    require({bias_en, fast, vco_en, cp_en, preset, band, trim, lock, cal_fail, spi_miso} == '0,
            "outputs not at their reset values");
    #(RESET_CYCLES * period);
    require({bias_en, fast, vco_en, cp_en, preset, band, trim, lock, cal_fail, spi_miso} == '0,
            "outputs left their reset values");
    clear_records();
    rst_n    = 1'b1;
    released = $realtime;
    await_lock(LOCK_LIMIT);
    require(search_starts == 1, "no fresh start");
    check_lock(125e6, released, lock_time);
    close_case("reset in the search", $sformatf("lock %.3f us after release", lock_time * 1e6));
  endtask

  // Each register written with two complementary values and read back
  task automatic register_check(string name, logic [6:0] address, logic [15:0] mask, logic [15:0] first,
                                logic [15:0] restore);
    logic [15:0] answer;

    for (int k = 0; k < 2; k++) begin
      automatic logic [15:0] written = (k == 0 ? first : ~first) & mask;
      spi_write(address, written);
      spi_read(address, answer);
      require((answer & mask) == written, $sformatf("wrote %h, read %h", written, answer & mask));
    end
    spi_write(address, restore);
    spi_read(address, answer);
    require((answer & mask) == (restore & mask), $sformatf("restored %h, read %h", restore, answer & mask));
    close_case($sformatf("register %s", name), "");
  endtask

  task automatic registers();
    real         hertz = 121.9e6;
    logic [15:0] answer, status, count;
    logic [2:0]  entry;

    cold_start(hertz, 0);
    await_lock(LOCK_LIMIT);
    require(lock, "no lock at 121.9 MHz");
    #(1e-6);

    spi_read(STATUS, status);
    require(status[15] == lock && status[14] == cal_fail && status[11:8] == TRACK,
            $sformatf("status %h with lock %b", status, lock));
    require(status[6:4] == trim && status[2:0] == band, $sformatf("status %h with band %0d trim %0d", status, band, trim));
    close_case("register STATUS", $sformatf("%h", status));
    // The last decision tries a band within about one step of the target
    spi_read(COUNT, count);
    require(count >= 16'd180 && count <= 16'd204, $sformatf("last count %0d", count));
    close_case("register COUNT", $sformatf("%0d", count));

    register_check("CTRL", CTRL, 16'h000f, 16'h0005, ENABLE | AUTO_RECAL);
    register_check("BAND", BAND, 16'h0007, 16'h0005, 16'h0000);
    register_check("TRIM", TRIM, 16'h0007, 16'h0005, 16'h0004);
    for (int b = 0; b < BANDS; b++) begin
      spi_read(TABLE + 7'(b), answer);
      entry = answer[2:0];
      register_check($sformatf("TRIM_TABLE %0d", b), TABLE + 7'(b), 16'h0007, 16'h0005, 16'(entry));
    end

    // Manual band and trim
    for (int k = 0; k < 2; k++) begin
      automatic logic [2:0] want_band = k == 0 ? 3'd5 : 3'd2;
      automatic logic [2:0] want_trim = k == 0 ? 3'd2 : 3'd6;
      spi_write(BAND, 16'(want_band));
      spi_write(TRIM, 16'(want_trim));
      spi_write(CTRL, ENABLE | MANUAL);
      #(20 * 2 * period);
      require(band == want_band && trim == want_trim,
              $sformatf("band %0d trim %0d for manual %0d and %0d", band, trim, want_band, want_trim));
    end
    spi_write(CTRL, ENABLE | AUTO_RECAL);
    close_case("manual band and trim", "");
  endtask

  // ===========================================================================
  // Run
  // ===========================================================================

  initial begin
    void'(value("vdd"));
    problems = "";
    #(1e-9);

    cold_start_sweep();
    range_out_of_reach(-1.0e9);
    range_out_of_reach(1.0e9);
    reference_out_of_reach(100e6);
    reference_out_of_reach(150e6);
    reference_stop();
    search_from_rail(0.0, 1'b0);
    search_from_rail(value("vdd"), 1'b1);
    reset_mid_search();
    registers();

    $display("worst_lock_time_us = %.3f", worst_lock * 1e6);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
