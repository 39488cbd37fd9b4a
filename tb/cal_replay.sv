`timescale 1ns/1ps

// runs the calibration on recorded comparator decisions; a trial with no record
// is written out as a request and ends the run, so the caller can simulate it
module cal_replay;

  localparam int unsigned MAX_RECORDS = 256;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       decision = 1'b0;
  logic       decision_valid = 1'b0;
  logic [9:0] sink_initial;
  logic [1:0] select;
  logic       swap;
  logic [9:0] modulation;
  logic [9:0] sink;
  logic       trial_valid;
  logic       done;
  logic       failed;

  integer record_select [MAX_RECORDS];
  integer record_swap [MAX_RECORDS];
  integer record_modulation [MAX_RECORDS];
  integer record_sink [MAX_RECORDS];
  integer record_decision [MAX_RECORDS];
  int unsigned records;
  int unsigned trials;

  logic [2:0] ends;

  calibration dut (
    .clk, .rst_n, .start, .start_common(1'b0), .modulation_initial(10'd0), .decision, .decision_valid,
    .sink_initial, .select, .swap, .modulation, .sink,
    .trial_valid, .done, .failed, .ends, .swing_first(), .swing_second(), .common_first(),
    .common_second(), .remainder()
  );

  always #3.2 clk = ~clk;

  function automatic int find(input integer s, w, m, k);
    for (int unsigned i = 0; i < records; i++)
      if (record_select[i] == s && record_swap[i] == w && record_modulation[i] == m && record_sink[i] == k)
        return int'(i);
    return -1;
  endfunction

  initial begin
    int file, out, count, initial_sink;
    string path;
    if (!$value$plusargs("records=%s", path)) $fatal(1, "no +records file given");
    if (!$value$plusargs("sink=%d", initial_sink)) $fatal(1, "no +sink initial code given");
    sink_initial = 10'(initial_sink);
    records = 0;
    trials = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the records file %s", path);
    while (!$feof(file)) begin
      if (records == MAX_RECORDS) $fatal(1, "more than %0d records", MAX_RECORDS);
      count = $fscanf(file, "%d %d %d %d %d\n", record_select[records], record_swap[records],
                      record_modulation[records], record_sink[records], record_decision[records]);
      if (count == 5 && !$isunknown({record_select[records], record_swap[records], record_modulation[records],
                                      record_sink[records], record_decision[records]})) records++;
      else if (count != 0 && count != -1) $fatal(1, "a garbled record line in %s", path);
      else break;
    end
    $fclose(file);
    out = $fopen("replay.out", "w");

    repeat (2) @(posedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;

    forever begin
      @(posedge clk);
      decision_valid <= 1'b0;
      if (done) begin
        $fdisplay(out, "codes %0d %0d %0d %0d %0d", modulation, sink, failed, trials, ends);
        $fclose(out);
        $finish;
      end
      if (trial_valid && !decision_valid) begin
        int index;
        index = find(select, swap, modulation, sink);
        if (index < 0) begin
          $fdisplay(out, "need %0d %0d %0d %0d", select, swap, modulation, sink);
          $fclose(out);
          $finish;
        end
        trials++;
        decision <= record_decision[index][0];
        decision_valid <= 1'b1;
      end
    end
  end

  initial begin
    #100000;
    $fatal(1, "the calibration did not finish");
  end

endmodule
