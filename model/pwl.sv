// Waveform read from a file of "time value" lines, linear between points as an ngspice PWL
package demod_pwl;

  task automatic read_point(input int fd, input string path, input real after_s, output real time_s,
                            output real value);
    string line, rest;
    int count;
    if ($fgets(line, fd) == 0) $fatal(1, "%s: the waveform ends at %g s", path, after_s);
    count = $sscanf(line, "%g %g %s", time_s, value, rest);
    if (count != 2) $fatal(1, "%s: unreadable line after %g s: %s", path, after_s, line);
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
  task automatic value_at(input int fd, input string path, input real now_s, inout real time0_s, inout real value0,
                          inout real time1_s, inout real value1, output real value);
    real time_s, next;
    if (now_s < time0_s) $fatal(1, "%s: the waveform starts at %g s, after %g s", path, time0_s, now_s);
    while (now_s > time1_s) begin
      read_point(fd, path, time1_s, time_s, next);
      time0_s = time1_s;
      value0 = value1;
      time1_s = time_s;
      value1 = next;
    end
    value = value0 + (value1 - value0) * (now_s - time0_s) / (time1_s - time0_s);
  endtask

endpackage
