// Model parameter file
`timescale 1s/1fs

package pll_params;

  localparam int KEY_COUNT = 103;

  string keys [KEY_COUNT];
  real values [KEY_COUNT];
  bit absent [KEY_COUNT];
  bit loaded = 0;

  // List every required key
  function automatic void list_keys();
    int i;
    i = 0;
    keys[i++] = "f_ref_hz";
    keys[i++] = "vdd_v";
    keys[i++] = "vcc_v";
    keys[i++] = "vref_v";
    keys[i++] = "vlo_v";
    keys[i++] = "vhi_v";
    for (int b = 0; b < 16; b++) keys[i++] = $sformatf("band_hz_%0d", b);
    keys[i++] = "k_band";
    keys[i++] = "k_int_hz_per_v";
    keys[i++] = "k_prop_hz_per_v";
    keys[i++] = "curve_hz_per_v2";
    for (int c = 0; c < 32; c++) keys[i++] = $sformatf("i_int_a_%0d", c);
    for (int c = 0; c < 32; c++) keys[i++] = $sformatf("i_prop_a_%0d", c);
    keys[i++] = "pump_mismatch";
    keys[i++] = "i_hold_a";
    keys[i++] = "v_pump_low_v";
    keys[i++] = "v_pump_high_v";
    keys[i++] = "r_ohm";
    keys[i++] = "c1_f";
    keys[i++] = "c2_f";
    keys[i++] = "r_preset_ohm";
    keys[i++] = "t_overlap_s";
    keys[i++] = "t_window_s";
    keys[i++] = "t_clip_s";
    keys[i++] = "t_fb_delay_s";
    keys[i++] = "t_bias_off_s";
    if (i != KEY_COUNT) $fatal(1, "params: key list holds %0d names, not %0d", i, KEY_COUNT);
  endfunction

  function automatic int key_index(string name);
    for (int i = 0; i < KEY_COUNT; i++)
      if (keys[i] == name) return i;
    return -1;
  endfunction

  // Only band frequencies and pump currents may be left unmeasured, written as none
  function automatic bit may_be_absent(string name);
    return name.substr(0, 7) == "band_hz_" || name.substr(0, 7) == "i_int_a_" || name.substr(0, 8) == "i_prop_a_";
  endfunction

  // Read the whole file once and check every line
  function automatic void load();
    string path, line, name, number, extra;
    int fd, fields, index, line_number, cut;
    int seen [KEY_COUNT];
    real value;

    list_keys();
    for (int i = 0; i < KEY_COUNT; i++) begin
      seen[i] = 0;
      absent[i] = 0;
    end
    if (!$value$plusargs("params=%s", path)) $fatal(1, "params: no +params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "params: cannot open %s", path);

    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;

      // Drop the comment
      cut = line.len();
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#" && cut == line.len()) cut = i;
      if (cut == 0) continue;
      line = line.substr(0, cut - 1);

      name = "";
      number = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s", name, number, extra);
      if (fields <= 0 || name == "") continue;
      if (fields != 2) $fatal(1, "params: %s line %0d is not one name and one value", path, line_number);
      index = key_index(name);
      if (index < 0) $fatal(1, "params: %s line %0d has unknown key %s", path, line_number, name);
      if (number == "none" && may_be_absent(name)) begin
        absent[index] = 1;
        value = 0.0;
      end else begin
        if (!is_number(number)) $fatal(1, "params: %s line %0d value %s of %s is not a number",
                                       path, line_number, number, name);
        void'($sscanf(number, "%f", value));
      end
      seen[index]++;
      if (seen[index] > 1) $fatal(1, "params: %s line %0d repeats key %s", path, line_number, name);
      values[index] = value;
    end
    $fclose(fd);

    for (int i = 0; i < KEY_COUNT; i++)
      if (seen[i] == 0) $fatal(1, "params: %s has no key %s", path, keys[i]);
    loaded = 1;
  endfunction

  // Accept plain decimal and exponent forms only
  function automatic bit is_number(string text);
    int i, digits;
    byte c;
    i = 0;
    digits = 0;
    if (text.len() == 0) return 0;
    c = text[0];
    if (c == "+" || c == "-") i++;
    while (i < text.len() && ((text[i] >= "0" && text[i] <= "9") || text[i] == ".")) begin
      if (text[i] != ".") digits++;
      i++;
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        digits++;
        i++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic real value(string name);
    int index;
    if (!loaded) load();
    index = key_index(name);
    if (index < 0) $fatal(1, "params: model asked for unknown key %s", name);
    if (absent[index]) $fatal(1, "params: model asked for %s, which was not measured", name);
    return values[index];
  endfunction

  function automatic bit measured(string name);
    int index;
    if (!loaded) load();
    index = key_index(name);
    if (index < 0) $fatal(1, "params: model asked for unknown key %s", name);
    return !absent[index];
  endfunction

endpackage
