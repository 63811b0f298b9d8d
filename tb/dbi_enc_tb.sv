// DBI encoder vector testbench
`timescale 1ps/1ps
module dbi_enc_tb;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic [127:0] data = '0;
  logic [127:0] dq_word;
  logic [15:0]  dbi_word;
  logic [127:0] words [0:4095];
  string        in_path;
  string        out_path;
  int           count;
  int           out_file;

  dbi_enc encoder (
    .clk      (clk),
    .rst_n    (rst_n),
    .enable   (1'b1),
    .data     (data),
    .dq_word  (dq_word),
    .dbi_word (dbi_word)
  );

  always #1000 clk = ~clk;

  initial begin
    if (!$value$plusargs("in=%s", in_path) || !$value$plusargs("out=%s", out_path)
        || !$value$plusargs("words=%d", count)) begin
      $display("dbi_enc_tb: needs +in=, +out= and +words=");
      $fatal(1);
    end
    if (count < 1 || count > 4096) begin
      $display("dbi_enc_tb: %0d words is out of range", count);
      $fatal(1);
    end
    $readmemh(in_path, words, 0, count - 1);
    out_file = $fopen(out_path, "w");
    if (out_file == 0) begin
      $display("dbi_enc_tb: cannot write %s", out_path);
      $fatal(1);
    end

    // Release reset, then send one word a clock
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int i = 0; i < count; i++) begin
      @(negedge clk);
      data = words[i];
      @(posedge clk);
      #1;
      $fdisplay(out_file, "%032h %04h", dq_word, dbi_word);
    end
    $fclose(out_file);
    $display("dbi_enc_tb: %0d words encoded", count);
    $finish;
  end

endmodule
