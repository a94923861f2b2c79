`timescale 1ps/1fs
// The model's gear timer on a list of decision pairs, one `d0 d180` line each; prints the
// index of the pair from which track is due, or -1
module gear_tb;

  rxm_gear u_gear ();

  initial begin
    string list;
    int fd, got, number, due, code;
    int d0, d180;

    if (!$value$plusargs("pairs=%s", list)) $fatal(1, "gear_tb: no +pairs=FILE");
    if (!$value$plusargs("gear_at=%d", code) || code < 0 || code > 7) $fatal(1, "gear_tb: no +gear_at=0..7");
    fd = $fopen(list, "r");
    if (fd == 0) $fatal(1, "gear_tb: cannot open %s", list);
    u_gear.clear();
    number = 0;
    due = -1;
    while (!$feof(fd) && due < 0) begin
      got = $fscanf(fd, "%d %d\n", d0, d180);
      if (got == -1) break;
      if (got != 2 || d0 < 0 || d0 > 1 || d180 < 0 || d180 > 1)
        $fatal(1, "gear_tb: %s pair %0d garbled", list, number);
      if (u_gear.decide(d0[0], d180[0], code[2:0])) due = number;
      number++;
    end
    $fclose(fd);
    $display("due = %0d", due);
    $finish;
  end
endmodule
