  // detector decisions by code pair: code1 code2 early
  // training sets both stages equal or stage 1 one code below stage 2, so those are the only pairs
  bit early_equal [32];
  bit early_split [32];
  bit seen_equal [32];
  bit seen_split [32];

  function automatic bit decision_early(input logic [4:0] first, input logic [4:0] second);
    if (first == second && seen_equal[second])
      return early_equal[second];
    if (second != 5'd0 && first == second - 5'd1 && seen_split[second])
      return early_split[second];
    $fatal(1, "no detector decision for codes %0d and %0d", first, second);
    return 1'b0;
  endfunction

  task automatic read_decisions(input string path);
    int    fd, count, line_number, first, second, early;
    string line, body, extra;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open decision file %s", path);

    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0)
        break;
      line_number++;
      body = strip_comment(line);
      if (is_blank(body))
        continue;

      count = $sscanf(body, "%d %d %d %s", first, second, early, extra);
      if (count != 3)
        $fatal(1, "decision file line %0d: expected 'code1 code2 early'", line_number);
      if (first < 0 || first > 31 || second < 0 || second > 31)
        $fatal(1, "decision file line %0d: code outside 0 to 31", line_number);
      if (early != 0 && early != 1)
        $fatal(1, "decision file line %0d: early must be 0 or 1", line_number);
      if (first == second) begin
        if (seen_equal[second])
          $fatal(1, "decision file line %0d: codes %0d %0d given twice", line_number, first, second);
        seen_equal[second]  = 1'b1;
        early_equal[second] = early[0];
      end else if (first == second - 1) begin
        if (seen_split[second])
          $fatal(1, "decision file line %0d: codes %0d %0d given twice", line_number, first, second);
        seen_split[second]  = 1'b1;
        early_split[second] = early[0];
      end else
        $fatal(1, "decision file line %0d: codes %0d %0d are not a pair that training sets", line_number,
               first, second);
    end
    $fclose(fd);

    for (int i = 0; i < 32; i++) begin
      if (!seen_equal[i])
        $fatal(1, "decision file %s has no line for codes %0d %0d", path, i, i);
      if (i > 0 && !seen_split[i])
        $fatal(1, "decision file %s has no line for codes %0d %0d", path, i - 1, i);
    end
  endtask
