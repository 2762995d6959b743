// model_param: the models' parameter files, each read once for every block of model/ that asks.
//
// A parameter file (written into the run's folder by lofzq/zq_model.py for the ZQ model, lofzq/wr_model.py
// for the write path, lofzq/rd_model.py for the read path) holds one 'name index value' a line (index 0 for
// a scalar) and '#' comment lines. A block finds its file with path_of(PARAM_FILE, KEY): +KEY=PATH on the
// simulator's command line (zq_model, rd_model), else its PARAM_FILE parameter. The first block that asks
// for a file reads the whole of it; a file that cannot be opened, a line that does not parse, or a value
// that a block asks for and the file lacks stops the simulation with the asking block's name.

`timescale 1ns / 1ps

package model_param;

  string files[$];   // each line's file, name, index and value, in the order read
  string names[$];
  int    idxs[$];
  real   vals[$];
  string loaded[$];  // the files read

  // The parameter file's path: +KEY=PATH, else the block's PARAM_FILE.
  function automatic string path_of(input string param_file, input string key);
    string path;
    path = param_file;
    if ($value$plusargs({key, "=%s"}, path)) ;
    return path;
  endfunction

  function automatic void load(input string who, input string path);
    string line, name;
    int fd, n, idx;
    real value;
    foreach (loaded[k]) if (loaded[k] == path) return;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "%s: cannot open the parameter file %s", who, path);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      n = $sscanf(line, "%s %d %f", name, idx, value);
      if (n != 3) $fatal(1, "%s: %s: garbled line: %s", who, path, line);
      files.push_back(path);
      names.push_back(name);
      idxs.push_back(idx);
      vals.push_back(value);
    end
    $fclose(fd);
    loaded.push_back(path);
  endfunction

  // The value of name[idx] in the file at path; stops the simulation if the file has none.
  function automatic real get(input string who, input string path, input string name, input int idx = 0);
    load(who, path);
    foreach (names[k]) if (files[k] == path && names[k] == name && idxs[k] == idx) return vals[k];
    $fatal(1, "%s: %s: %s[%0d] missing", who, path, name, idx);
    return 0.0;
  endfunction

  // How many lines the file at path has under name (a table's length, when its indices run 0..n-1).
  function automatic int count(input string who, input string path, input string name);
    int n;
    load(who, path);
    n = 0;
    foreach (names[k]) if (files[k] == path && names[k] == name) n++;
    return n;
  endfunction

endpackage
