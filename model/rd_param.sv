// rd_param: the read-path model's parameter file (lofzq/rd_model.py), read once for every block of model/rd_*.
//
// The file (written into the run's folder by lofzq/rd_model.py) holds one 'name index value' a line
// (index 0 for a scalar) and '#' comment lines. Its path is the block's PARAM_FILE parameter, or
// +rd_model=PATH. The first block that asks reads the whole file; a file that cannot be opened, a line
// that does not parse, or a value that a block asks for and the file lacks stops the simulation with
// the asking block's name.

`timescale 1ns / 1ps

package rd_param;

  string names[$];   // the file's lines, in order
  int    idxs[$];
  real   vals[$];
  string loaded = "";

  // The parameter file's path: +rd_model=PATH, else the block's PARAM_FILE.
  function automatic string path_of(input string param_file);
    string path;
    path = param_file;
    if ($value$plusargs("rd_model=%s", path)) ;
    return path;
  endfunction

  function automatic void load(input string who, input string path);
    string line, name;
    int fd, n, idx;
    real value;
    if (loaded == path) return;
    if (loaded != "") $fatal(1, "%s: parameter file %s asked for after %s", who, path, loaded);
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "%s: cannot open the parameter file %s", who, path);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      n = $sscanf(line, "%s %d %f", name, idx, value);
      if (n != 3) $fatal(1, "%s: %s: garbled line: %s", who, path, line);
      names.push_back(name);
      idxs.push_back(idx);
      vals.push_back(value);
    end
    $fclose(fd);
    loaded = path;
  endfunction

  // The value of name[idx]; stops the simulation if the file has none.
  function automatic real get(input string who, input string path, input string name, input int idx = 0);
    load(who, path);
    foreach (names[k]) if (names[k] == name && idxs[k] == idx) return vals[k];
    $fatal(1, "%s: %s: %s[%0d] missing", who, path, name, idx);
    return 0.0;
  endfunction

  // How many lines the file has under name (a table's length, when its indices run 0..n-1).
  function automatic int count(input string who, input string path, input string name);
    int n;
    load(who, path);
    n = 0;
    foreach (names[k]) if (names[k] == name) n++;
    return n;
  endfunction

endpackage
