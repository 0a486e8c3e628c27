// Model parameters
`timescale 1ns / 1ps
package model_params;

  // one "name value" pair a line, SI units, # for comments; +model_params=FILE
  function automatic real value(input string name);
    string path, line, key;
    real number;
    integer fd, count;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "model: no +model_params=FILE on the command line");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open the parameter file %s", path);

    // scan for the name
    while ($fgets(line, fd) > 0) begin
      count = $sscanf(line, "%s %f", key, number);
      if (count == 2 && key == name) begin
        $fclose(fd);
        return number;
      end
    end
    $fclose(fd);
    $fatal(1, "model: parameter %s is missing from %s", name, path);
    return 0.0;
  endfunction

endpackage
