  function automatic string strip_comment(input string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] == "#")
        return text.substr(0, i - 1);
    return text;
  endfunction

  function automatic bit is_blank(input string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] != " " && text[i] != "\t" && text[i] != "\n" && text[i] != "\r")
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic read_curve(input string path);
    int    fd, count, line_number, code;
    real   delay1, delay2;
    string line, body, extra;
    bit    seen [32];

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open curve file %s", path);

    for (int i = 0; i < 32; i++)
      seen[i] = 1'b0;
    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0)
        break;
      line_number++;
      body = strip_comment(line);
      if (is_blank(body))
        continue;

      count = $sscanf(body, "%d %f %f %s", code, delay1, delay2, extra);
      if (count != 3)
        $fatal(1, "curve file line %0d: expected 'code stage1_ps stage2_ps'", line_number);
      if (code < 0 || code > 31)
        $fatal(1, "curve file line %0d: code %0d outside 0 to 31", line_number, code);
      if (seen[code])
        $fatal(1, "curve file line %0d: code %0d given twice", line_number, code);
      if (!(delay1 > 0.0) || !(delay2 > 0.0))
        $fatal(1, "curve file line %0d: delays must be positive", line_number);
      seen[code]      = 1'b1;
      stage1_ps[code] = delay1;
      stage2_ps[code] = delay2;
    end
    $fclose(fd);

    for (int i = 0; i < 32; i++)
      if (!seen[i])
        $fatal(1, "curve file %s has no line for code %0d", path, i);
  endtask
