// Waveform read from a file of "time value" lines, linear between points as an ngspice PWL
package demod_pwl;

  task automatic read_point(input int fd, input string path, input real after_s, output real time_s,
                            output real value);
    string line, rest;
    real spare_time, spare_value;
    if ($fgets(line, fd) == 0) $fatal(1, "%s: the waveform ends at %g s", path, after_s);
    // Simulators differ in what a scan that runs out of input returns, so the line is read for
    // its two numbers first and then checked for anything after them.
    if ($sscanf(line, "%g %g", time_s, value) != 2 || $sscanf(line, "%g %g %s", spare_time, spare_value, rest) == 3)
      $fatal(1, "%s: unreadable line after %g s: %s", path, after_s, line);
    if (time_s <= after_s) $fatal(1, "%s: time %g s does not follow %g s", path, time_s, after_s);
  endtask

  task automatic open_file(input string path, output int fd, output real time0_s, output real value0,
                           output real time1_s, output real value1);
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot read the waveform %s", path);
    read_point(fd, path, -1.0, time0_s, value0);
    read_point(fd, path, time0_s, time1_s, value1);
  endtask

  // A record that runs past the last point stops, so a short file never passes for a quiet one.
  // A picosecond of slack covers the rounding of a record that ends on the last point.
  task automatic value_at(input int fd, input string path, input real now_s, inout real time0_s, inout real value0,
                          inout real time1_s, inout real value1, output real value);
    real time_s, next;
    if (now_s < time0_s) $fatal(1, "%s: the waveform starts at %g s, after %g s", path, time0_s, now_s);
    while (now_s > time1_s + 1e-12) begin
      read_point(fd, path, time1_s, time_s, next);
      time0_s = time1_s;
      value0 = value1;
      time1_s = time_s;
      value1 = next;
    end
    if (now_s > time1_s) value = value1;
    else value = value0 + (value1 - value0) * (now_s - time0_s) / (time1_s - time0_s);
  endtask

endpackage
