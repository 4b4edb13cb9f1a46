// Reader of a converter's offsets, included in a testbench that declares offset_fast and offset_lp.

// OFFSET FILE
// One "name = value" a line, offset0_fast to offset6_fast and offset0_lp to offset6_lp in volts,
// "#" starts a comment. A line that does not parse, an unknown name and a missing one stop the run.

task automatic read_offsets(input string path);
  string line, name, equals;
  real   value;
  int    file, count, number, slice;
  bit    seen [2][7];

  file = $fopen(path, "r");
  if (file == 0) $fatal(1, "read_offsets: cannot open %s", path);
  number = 0;
  while ($fgets(line, file)) begin
    number++;
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin
        line = line.substr(0, i - 1);
        break;
      end
    if (line.len() == 0) continue;
    name   = "";
    equals = "";
    count  = $sscanf(line, "%s %s %f", name, equals, value);
    if (count <= 0 && name == "") continue;
    if (count != 3 || equals != "=") $fatal(1, "read_offsets: %s line %0d unparsed: %s", path, number, line);
    if ($sscanf(name, "offset%d_fast", slice) == 1 && name == $sformatf("offset%0d_fast", slice) && slice >= 0 && slice < 7) begin
      offset_fast[slice] = value;
      seen[1][slice] = 1'b1;
    end else if ($sscanf(name, "offset%d_lp", slice) == 1 && name == $sformatf("offset%0d_lp", slice) && slice >= 0 && slice < 7) begin
      offset_lp[slice] = value;
      seen[0][slice] = 1'b1;
    end else
      $fatal(1, "read_offsets: %s sets unknown name %s", path, name);
  end
  $fclose(file);
  for (int k = 0; k < 7; k++) begin
    if (!seen[1][k]) $fatal(1, "read_offsets: %s has no offset%0d_fast", path, k);
    if (!seen[0][k]) $fatal(1, "read_offsets: %s has no offset%0d_lp", path, k);
  end
endtask
