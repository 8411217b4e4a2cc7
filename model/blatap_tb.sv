// Testbench that drives the blatap model from a parameter file and a stimulus file.
`timescale 1ns / 1fs

module blatap_tb;

  logic [7:0] code = 0;
  logic fast = 1;
  logic en = 1;
  real vout, ve, vo;

  string params_path, stimulus_path, out_path;
  real step_ns = 1.0;
  real sample_ns = 5.0;
  int out_file;

  real times [$];                                         // ns
  int codes [$];
  int fasts [$];
  int enables [$];
  real stop_ns;

  real now_s;                                              // sampled row, for $fstrobe
  logic [7:0] code_now;
  logic fast_now, en_now;

  blatap dut (.code, .fast, .en, .vout, .ve, .vo);

  // PARAMETER FILE
  task read_params;
    string seen [$];
    string line, name, rest;
    real value;
    int file, line_number;

    line_number = 0;
    file = $fopen(params_path, "r");
    if (file == 0) $fatal(1, "cannot read the parameter file %s", params_path);
    while ($fgets(line, file)) begin
      line_number++;
      if ($sscanf(line, "%s %f %s", name, value, rest) != 2)
        $fatal(1, "%s:%0d: expected NAME VALUE", params_path, line_number);
      foreach (seen[index])
        if (seen[index] == name) $fatal(1, "%s:%0d: %s is given twice", params_path, line_number, name);
      if (!dut.load(name, value)) $fatal(1, "%s:%0d: unknown parameter %s", params_path, line_number, name);
      seen.push_back(name);
    end
    $fclose(file);

    if (seen.size() != dut.PARAMETERS)
      $fatal(1, "%s: %0d of the %0d parameters are given", params_path, seen.size(), dut.PARAMETERS);
    for (int speed = 0; speed < 2; speed++)
      if (!(dut.iso_sr_rise[speed] > 0 && dut.iso_sr_fall[speed] > 0 && dut.iso_bw[speed] > 0 &&
            dut.out_sr_rise[speed] > 0 && dut.out_sr_fall[speed] > 0 && dut.out_bw[speed] > 0))
        $fatal(1, "%s: every slew rate and bandwidth must be positive", params_path);
  endtask

  // STIMULUS FILE
  // Each line is TIME_S CODE FAST EN, from time 0 on, and the last line is TIME_S end.
  task read_stimulus;
    string line, word, rest;
    real time_s;
    int code_value, fast_value, en_value, fields, line_number;
    bit ended;
    int file;

    ended = 0;
    line_number = 0;
    file = $fopen(stimulus_path, "r");
    if (file == 0) $fatal(1, "cannot read the stimulus file %s", stimulus_path);
    while ($fgets(line, file)) begin
      line_number++;
      if (ended) $fatal(1, "%s:%0d: a line follows the end line", stimulus_path, line_number);
      fields = $sscanf(line, "%f %d %d %d %s", time_s, code_value, fast_value, en_value, rest);
      if (fields == 1 && $sscanf(line, "%f %s %s", time_s, word, rest) == 2 && word == "end") begin
        ended = 1;
        stop_ns = time_s * 1e9;
      end else if (fields != 4 || code_value < 0 || code_value > 255 || fast_value < 0 || fast_value > 1 ||
                   en_value < 0 || en_value > 1)
        $fatal(1, "%s:%0d: expected TIME_S CODE FAST EN or TIME_S end", stimulus_path, line_number);

      if (times.size() == 0 ? time_s != 0 : time_s * 1e9 <= times[$])
        $fatal(1, "%s:%0d: times must start at 0 and increase", stimulus_path, line_number);
      if (!ended) begin
        times.push_back(time_s * 1e9);
        codes.push_back(code_value);
        fasts.push_back(fast_value);
        enables.push_back(en_value);
      end
    end
    $fclose(file);
    if (!ended || times.size() == 0)
      $fatal(1, "%s: no stimulus line or no end line", stimulus_path);
  endtask

  // RUNS
  task write_static;
    $fwrite(out_file, "code vout_fast vout_lp\n");
    for (int value = 0; value < 256; value++)
      $fwrite(out_file, "%0d %.12e %.12e\n", value, dut.settled(value, 1), dut.settled(value, 0));
  endtask

  task drive;
    for (int row = 1; row < times.size(); row++) begin
      #(times[row] - $realtime);
      code <= codes[row];
      fast <= fasts[row];
      en <= enables[row];
    end
  endtask

  // Inputs change by nonblocking assignment, so the model's update at a change still sees the old inputs. A row
  // holds the inputs copied before that change and the outputs after that update, written by $fstrobe.
  task sample;
    $fwrite(out_file, "time code fast en vout ve vo\n");
    for (int count = 0; count * sample_ns <= stop_ns * (1 + 1e-12); count++) begin
      #(count * sample_ns - $realtime);
      now_s = $realtime * 1e-9;
      code_now = code;
      fast_now = fast;
      en_now = en;
      $fstrobe(out_file, "%.12e %0d %0d %0d %.12e %.12e %.12e", now_s, code_now, fast_now, en_now, vout, ve, vo);
    end
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    if ($value$plusargs("step_ns=%f", step_ns) && !(step_ns > 0)) $fatal(1, "+step_ns must be positive");
    if ($value$plusargs("sample_ns=%f", sample_ns) && !(sample_ns > 0)) $fatal(1, "+sample_ns must be positive");
    read_params();

    if ($test$plusargs("static")) begin
      out_file = $fopen(out_path, "w");
      if (out_file == 0) $fatal(1, "cannot write %s", out_path);
      write_static();
      $fclose(out_file);
      $finish;
    end

    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus=FILE");
    read_stimulus();
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", out_path);

    // The #0 lets the first inputs reach the model's ports before it settles on them.
    code = codes[0];
    fast = fasts[0];
    en = enables[0];
    #0;
    dut.start(step_ns);
    fork
      drive();
      sample();
    join

    // The last row's $fstrobe runs at the end of its time step, so the file is closed a step later.
    #(step_ns);
    $fclose(out_file);
    $finish;
  end

endmodule
