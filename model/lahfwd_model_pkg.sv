// Fitted parameters of the real-number loop model and the equations that its blocks share.
package lahfwd_model_pkg;
  timeunit 1ns;
  timeprecision 1fs;

  localparam int Bands = 16;
  localparam int MaxPoints = 64;
  localparam int Codes = 8;

  // FITTED PARAMETERS
  real vdd;
  real fref;
  real ring_volts [Bands][MaxPoints];
  real ring_hertz [Bands][MaxPoints];
  int  ring_points [Bands];
  real kvdd;
  real icp [Codes];
  real pump_mismatch;
  real pump_leak;
  real r1;
  real c1;
  real c2;
  real pfd_reset;
  real divider_fmax;
  real divider_delay;
  real vpre [3];

  bit loaded = 0;

  // Time in seconds. Verilator 5 turns $realtime into an integer inside a product, so it is copied first.
  function automatic real now();
    real time_ns;
    time_ns = $realtime;
    return time_ns * 1.0e-9;
  endfunction

  // PARAMETER FILE
  function automatic void load();
    string path, line, keyword;
    int file, count, band, code, select, seen, missing;
    real first, second;
    bit [15:0] found;

    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file: give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);

    foreach (ring_points[b]) ring_points[b] = 0;
    kvdd = 0.0;
    found = '0;
    seen = 0;
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      if (count == 0) break;
      for (int i = 0; i < line.len(); i++) begin
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      end
      keyword = "";
      if ($sscanf(line, "%s", keyword) != 1) continue;
      case (keyword)
        "vdd": begin
          if ($sscanf(line, "%s %g", keyword, vdd) != 2) $fatal(1, "garbled line in %s: %s", path, line);
          found[0] = 1;
        end
        "fref": begin
          if ($sscanf(line, "%s %g", keyword, fref) != 2) $fatal(1, "garbled line in %s: %s", path, line);
          found[1] = 1;
        end
        "ring": begin
          if ($sscanf(line, "%s %d %g %g", keyword, band, first, second) != 4) $fatal(1, "garbled line in %s: %s", path, line);
          if (band < 0 || band >= Bands) $fatal(1, "band %0d out of range in %s", band, path);
          if (ring_points[band] >= MaxPoints) $fatal(1, "more than %0d points for band %0d in %s", MaxPoints, band, path);
          if (ring_points[band] > 0 && first <= ring_volts[band][ring_points[band] - 1])
            $fatal(1, "band %0d points not sorted by vctrl in %s", band, path);
          ring_volts[band][ring_points[band]] = first;
          ring_hertz[band][ring_points[band]] = second;
          ring_points[band]++;
        end
        "kvdd": begin
          if ($sscanf(line, "%s %g", keyword, kvdd) != 2) $fatal(1, "garbled line in %s: %s", path, line);
        end
        "icp": begin
          if ($sscanf(line, "%s %d %g", keyword, code, first) != 3) $fatal(1, "garbled line in %s: %s", path, line);
          if (code < 0 || code >= Codes) $fatal(1, "pump code %0d out of range in %s", code, path);
          icp[code] = first;
          seen = seen | (1 << code);
        end
        "pump_mismatch": begin
          if ($sscanf(line, "%s %g", keyword, pump_mismatch) != 2) $fatal(1, "garbled line in %s: %s", path, line);
          found[2] = 1;
        end
        "pump_leak": begin
          if ($sscanf(line, "%s %g", keyword, pump_leak) != 2) $fatal(1, "garbled line in %s: %s", path, line);
          found[3] = 1;
        end
        "r1": begin
          if ($sscanf(line, "%s %g", keyword, r1) != 2) $fatal(1, "garbled line in %s: %s", path, line);
          found[4] = 1;
        end
        "c1": begin
          if ($sscanf(line, "%s %g", keyword, c1) != 2) $fatal(1, "garbled line in %s: %s", path, line);
          found[5] = 1;
        end
        "c2": begin
          if ($sscanf(line, "%s %g", keyword, c2) != 2) $fatal(1, "garbled line in %s: %s", path, line);
          found[6] = 1;
        end
        "pfd_reset": begin
          if ($sscanf(line, "%s %g", keyword, pfd_reset) != 2) $fatal(1, "garbled line in %s: %s", path, line);
          found[7] = 1;
        end
        "divider_fmax": begin
          if ($sscanf(line, "%s %g", keyword, divider_fmax) != 2) $fatal(1, "garbled line in %s: %s", path, line);
          found[8] = 1;
        end
        "divider_delay": begin
          if ($sscanf(line, "%s %g", keyword, divider_delay) != 2) $fatal(1, "garbled line in %s: %s", path, line);
          found[9] = 1;
        end
        "vpre": begin
          if ($sscanf(line, "%s %d %g", keyword, select, first) != 3) $fatal(1, "garbled line in %s: %s", path, line);
          if (select < 0 || select > 2) $fatal(1, "preset select %0d out of range in %s", select, path);
          vpre[select] = first;
          found[10 + select] = 1;
        end
        default: $fatal(1, "unknown keyword %s in %s", keyword, path);
      endcase
    end
    $fclose(file);

    // COMPLETENESS
    missing = 0;
    if (found[12:0] != 13'h1fff) missing = 1;
    if (seen != 8'hff) missing = 1;
    foreach (ring_points[b]) if (ring_points[b] < 2) missing = 1;
    if (missing) $fatal(1, "parameter file %s lacks an item (found %b, pump codes %b)", path, found[12:0], seen[7:0]);
    if (r1 <= 0.0 || c1 <= 0.0 || c2 <= 0.0 || vdd <= 0.0 || fref <= 0.0 || divider_fmax <= 0.0)
      $fatal(1, "parameter file %s gives a value that must be positive", path);
    loaded = 1;
  endfunction

  // OSCILLATOR TUNING
  function automatic real ring_frequency(int band, real vctrl);
    int last = ring_points[band] - 1;
    if (vctrl <= ring_volts[band][0]) return ring_hertz[band][0];
    if (vctrl >= ring_volts[band][last]) return ring_hertz[band][last];
    for (int i = 1; i <= last; i++) begin
      if (vctrl <= ring_volts[band][i]) begin
        return ring_hertz[band][i - 1] + (ring_hertz[band][i] - ring_hertz[band][i - 1])
               * (vctrl - ring_volts[band][i - 1]) / (ring_volts[band][i] - ring_volts[band][i - 1]);
      end
    end
    return ring_hertz[band][last];
  endfunction

  // The divider keeps an edge only if it comes at least 1/divider_fmax after the last kept one, so above
  // divider_fmax it counts every second edge, above twice that every third, and so on.
  function automatic real counted_frequency(real frequency);
    real kept = $ceil(frequency / divider_fmax);
    if (kept < 1.0) kept = 1.0;
    return frequency / kept;
  endfunction

  // FILTER TRAJECTORY
  // A segment starts at vctrl (C2) and vc1 (C1) with a constant pump current. A held segment keeps vctrl
  // fixed (preset, or the pump against a rail) while C1 settles towards it through R1.
  function automatic real filter_tau();
    return r1 * c1 * c2 / (c1 + c2);
  endfunction

  function automatic real segment_vctrl(real vctrl, real vc1, real current, bit held, real t);
    real total, mean, settled, difference;
    if (held) return vctrl;
    total = c1 + c2;
    mean = (c1 * vc1 + c2 * vctrl + current * t) / total;
    settled = current * r1 * c1 / total;
    difference = settled + (vctrl - vc1 - settled) * $exp(-t / filter_tau());
    return mean + c1 / total * difference;
  endfunction

  function automatic real segment_vc1(real vctrl, real vc1, real current, bit held, real t);
    real total, mean, settled, difference;
    if (held) return vctrl + (vc1 - vctrl) * $exp(-t / (r1 * c1));
    total = c1 + c2;
    mean = (c1 * vc1 + c2 * vctrl + current * t) / total;
    settled = current * r1 * c1 / total;
    difference = settled + (vctrl - vc1 - settled) * $exp(-t / filter_tau());
    return mean - c2 / total * difference;
  endfunction

  // PHASE INTEGRATION
  function automatic real rate(int band, real vctrl, bit counted);
    real frequency = ring_frequency(band, vctrl);
    return counted ? counted_frequency(frequency) : frequency;
  endfunction

  function automatic real simpson(int band, bit counted, real vctrl, real vc1, real current, bit held, real a, real b);
    real fa = rate(band, segment_vctrl(vctrl, vc1, current, held, a), counted);
    real fm = rate(band, segment_vctrl(vctrl, vc1, current, held, 0.5 * (a + b)), counted);
    real fb = rate(band, segment_vctrl(vctrl, vc1, current, held, b), counted);
    return (b - a) / 6.0 * (fa + 4.0 * fm + fb);
  endfunction

  function automatic real substep(bit held);
    return held ? 1.0e-6 : 0.25 * filter_tau();
  endfunction

  // Ring cycles from a to b, both measured from the segment's start.
  function automatic real cycles(int band, bit counted, real vctrl, real vc1, real current, bit held, real a, real b);
    real total = 0.0;
    real step = substep(held);
    real here = a;
    for (int i = 0; i < 1000000 && here < b; i++) begin
      real next = (here + step < b) ? here + step : b;
      total += simpson(band, counted, vctrl, vc1, current, held, here, next);
      here = next;
    end
    return total;
  endfunction

  // Time from the segment's start at which wanted cycles have passed since a, or a negative number if not
  // within horizon.
  function automatic real time_of_cycles(int band, bit counted, real vctrl, real vc1, real current, bit held,
                                         real a, real wanted, real horizon);
    real step = substep(held);
    real here = a;
    real total = 0.0;
    if (wanted <= 0.0) return a;
    for (int i = 0; i < 1000000 && here < horizon; i++) begin
      real next = (here + step < horizon) ? here + step : horizon;
      real piece = simpson(band, counted, vctrl, vc1, current, held, here, next);
      if (total + piece >= wanted) begin
        real low = here;
        real high = next;
        for (int j = 0; j < 60; j++) begin
          real middle = 0.5 * (low + high);
          if (total + simpson(band, counted, vctrl, vc1, current, held, here, middle) >= wanted) high = middle;
          else low = middle;
        end
        return high;
      end
      total += piece;
      here = next;
    end
    return -1.0;
  endfunction

endpackage
