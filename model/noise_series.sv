// ==============================================================================
// noise_series.sv     Timing series read one sample an edge
// ==============================================================================
`timescale 1ns / 1fs

// The series wraps around at its end. Each call reads its own sample,
// because loading a whole series up front cost a cold start of the model a
// sixth of its CPU time in Icarus.

module noise_series;

  integer handle = 0;
  string  path;
  int     line   = 0;

  task automatic open(input string name);
    path   = name;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open the timing series %s", path);
    if ($feof(handle)) $fatal(1, "the timing series %s is empty", path);
  endtask

  function automatic bit opened();
    return handle != 0;
  endfunction

  function automatic real next_ps();
    integer found;
    real    value;

    found = $fscanf(handle, "%f\n", value);
    line++;
    if (found != 1) $fatal(1, "unreadable line %0d of %s", line, path);
    if ($feof(handle)) begin
      found = $rewind(handle);
      line  = 0;
    end
    return value;
  endfunction

endmodule
