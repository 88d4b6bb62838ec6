// -----------------------------------------------------------------------------
// limtank_params.sv   Corner parameter file and tuning table
// -----------------------------------------------------------------------------

package limtank_params;

  timeunit 1s;
  timeprecision 1fs;

  localparam int BANDS = 8;

  // The reader lives in a class because Verilator copies a package function into every call
  // site, file loop included, which made the build take minutes. Class methods stay out of line.
  class store;

    static string file_name;
    static bit    loaded;
    static string word   [string];
    static real   number [string];
    static real   table_vctrl [$];
    static real   table_freq  [$];     // band-major, BANDS x points
    static bit    table_band  [BANDS];

    // =========================================================================
    // Parameter file
    // =========================================================================

    static function bit is_number(string text);
      real value;
      for (int i = 0; i < text.len(); i++)
        if (!(text.getc(i) inside {["0":"9"], "+", "-", ".", "e", "E"})) return 0;
      return $sscanf(text, "%f", value) == 1;
    endfunction

    static function void read_file();
      int    file, line_number, fields;
      string line, name, text, rest;
      real   value;

      loaded = 1;
      if (!$value$plusargs("params=%s", file_name))
        $fatal(1, "no parameter file: run with +params=FILE");
      file = $fopen(file_name, "r");
      if (file == 0)
        $fatal(1, "parameter file %s can't be opened", file_name);

      while ($fgets(line, file) != 0) begin
        line_number++;
        name   = "";
        fields = $sscanf(line, "%s %s", name, text);
        if (name == "" || name.getc(0) == "#") continue;
        if (fields != 2 || $sscanf(line, "%s %s %s", name, text, rest) == 3)
          $fatal(1, "%s:%0d: a line holds one name and one value: %s", file_name, line_number, line);
        if (word.exists(name))
          $fatal(1, "%s:%0d: %s is given twice", file_name, line_number, name);
        word[name] = text;
        if (is_number(text)) begin
          void'($sscanf(text, "%f", value));
          number[name] = value;
        end
      end
      $fclose(file);
    endfunction

    static function real value(string name);
      if (!loaded) read_file();
      if (!word.exists(name))
        $fatal(1, "%s gives no %s", file_name, name);
      if (!number.exists(name))
        $fatal(1, "%s: %s is %s, not a number", file_name, name, word[name]);
      return number[name];
    endfunction

    static function string text(string name);
      if (!loaded) read_file();
      if (!word.exists(name))
        $fatal(1, "%s gives no %s", file_name, name);
      return word[name];
    endfunction

    // =========================================================================
    // Tuning table
    // =========================================================================

    static function void read_table();
      real points = value("vco_points");

      if (points < 2 || points != $floor(points))
        $fatal(1, "%s: vco_points must be a whole number of 2 or more", file_name);
      for (int j = 0; j < int'(points); j++) begin
        table_vctrl.push_back(value($sformatf("vco_vctrl_%0d", j)));
        if (j > 0 && table_vctrl[j] <= table_vctrl[j - 1])
          $fatal(1, "%s: vco_vctrl_%0d does not ascend", file_name, j);
      end
      // A file may hold some bands alone, as the loop bench's step response needs its own band
      for (int b = 0; b < BANDS; b++) begin
        table_band[b] = word.exists($sformatf("vco_freq_%0d_0", b));
        for (int j = 0; j < int'(points); j++)
          table_freq.push_back(table_band[b] ? value($sformatf("vco_freq_%0d_%0d", b, j)) : 0.0);
      end
      if (table_band.sum() with (int'(item)) == 0)
        $fatal(1, "%s holds no tuning curve", file_name);
    endfunction

    // Linear between points, held at the ends where the varactors are spent
    static function real tuning(int band, real vctrl);
      int  last, base;
      real share;

      if (table_vctrl.size() == 0) read_table();
      if (!table_band[band])
        $fatal(1, "%s holds no tuning curve for band %0d", file_name, band);
      last = table_vctrl.size() - 1;
      base = band * table_vctrl.size();
      if (vctrl <= table_vctrl[0]) return table_freq[base];
      if (vctrl >= table_vctrl[last]) return table_freq[base + last];
      for (int j = 1; j <= last; j++)
        if (vctrl < table_vctrl[j]) begin
          share = (vctrl - table_vctrl[j - 1]) / (table_vctrl[j] - table_vctrl[j - 1]);
          return table_freq[base + j - 1] + share * (table_freq[base + j] - table_freq[base + j - 1]);
        end
      return table_freq[base + last];
    endfunction

  endclass

  // ===========================================================================
  // Look-ups
  // ===========================================================================

  function automatic real value(string name);
    return store::value(name);
  endfunction

  function automatic string text(string name);
    return store::text(name);
  endfunction

  function automatic real tuning(int band, real vctrl);
    return store::tuning(band, vctrl);
  endfunction

endpackage
