// Block parameters of the modulator, read once from the file named by +params=FILE

`timescale 1ns / 1ps

package modulator_parameters;

  localparam real FULL_SCALE = 0.6;

  real values[string];
  bit loaded = 0;

  // Digits, sign, point and exponent only, so that nan, inf and trailing text are refused.
  function automatic bit numeric(string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] inside {["0":"9"], "+", "-", ".", "e", "E"})) return 0;
    return 1;
  endfunction

  function automatic void load();
    string file, line, name, text;
    real value;
    int fd, count, number;

    if (!$value$plusargs("params=%s", file)) $fatal(1, "model: no +params=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", file);
    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      count = $sscanf(line, "%s %s", name, text);
      if (count <= 0) continue;
      if (count != 2 || !numeric(text) || $sscanf(text, "%f", value) != 1)
        $fatal(1, "model: %s line %0d: cannot read a value for %s", file, number, name);
      if (value != value || value > 1.0e308 || value < -1.0e308)
        $fatal(1, "model: parameter %s is not finite", name);
      values[name] = value;
    end
    $fclose(fd);
    loaded = 1;
  endfunction

  function automatic real get(string name);
    if (!loaded) load();
    if (!values.exists(name)) $fatal(1, "model: parameter %s is missing", name);
    return values[name];
  endfunction

  function automatic real positive(string name);
    real value = get(name);
    if (!(value > 0)) $fatal(1, "model: parameter %s must be above zero, not %g", name, value);
    return value;
  endfunction

  function automatic real at_least_zero(string name);
    real value = get(name);
    if (value < 0) $fatal(1, "model: parameter %s must not be negative, not %g", name, value);
    return value;
  endfunction

  function automatic real optional(string name, real fallback);
    if (!loaded) load();
    return values.exists(name) ? values[name] : fallback;
  endfunction

  function automatic longint unsigned seed_plusarg();
    longint unsigned value;
    if (!$value$plusargs("seed=%d", value)) value = 1;
    return value;
  endfunction

  function automatic int count(string name);
    real value = get({name, "_n"});
    if (value < 1 || value != $rtoi(value)) $fatal(1, "model: %s_n must be a whole count, not %g", name, value);
    return $rtoi(value);
  endfunction

  function automatic real item(string name, string column, int index);
    return get($sformatf("%s_%s_%0d", name, column, index));
  endfunction

  // Linear interpolation in a table sorted by x, held flat beyond its ends
  function automatic real interpolate(real x, const ref real xs[$], const ref real ys[$]);
    if (xs.size() == 0) $fatal(1, "model: empty table");
    if (x <= xs[0]) return ys[0];
    for (int i = 1; i < xs.size(); i++)
      if (x <= xs[i]) return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1]);
    return ys[xs.size() - 1];
  endfunction

  function automatic void check_sorted(string name, const ref real xs[$]);
    for (int i = 1; i < xs.size(); i++)
      if (!(xs[i] > xs[i - 1])) $fatal(1, "model: %s is not in rising order at point %0d", name, i);
  endfunction

endpackage
