// Reads one named number from the corner's case file given by +case=PATH.
function automatic real case_value(input string name);
  integer fd;
  integer status;
  string path;
  string key;
  string rest;
  real value;
  reg found;

  if (!$value$plusargs("case=%s", path))
    $fatal(1, "no case file: give +case=PATH");
  fd = $fopen(path, "r");
  if (fd == 0)
    $fatal(1, "cannot open the case file %s", path);
  found = 0;
  while (!found && !$feof(fd)) begin
    status = $fscanf(fd, "%s %f\n", key, value);
    if (status == 2 && key == name)
      found = 1;
    else if (status != 2)
      status = $fgets(rest, fd);
  end
  $fclose(fd);
  if (!found)
    $fatal(1, "the case file %s has no %s", path, name);
  return value;
endfunction
