`timescale 1ps/1fs
// The model's pump on a list of decisions, one `a e b track code` line each and the halves in turn
module pump_tb;
  import narvo_model_pkg::*;

  rxm_pump u_pump ();

  initial begin
    string params, list;
    int fd, got, number;
    int a, e, b, track, code;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "pump_tb: no +params=FILE");
    if (!$value$plusargs("decisions=%s", list)) $fatal(1, "pump_tb: no +decisions=FILE");
    load_params(params);
    fd = $fopen(list, "r");
    if (fd == 0) $fatal(1, "pump_tb: cannot open %s", list);
    u_pump.restart();
    number = 0;
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%d %d %d %d %d\n", a, e, b, track, code);
      if (got == -1) break;
      number++;
      if (got != 5 || a > 1 || e > 1 || b > 1 || track > 1 || code > 15 || a < 0 || e < 0 || b < 0 || track < 0 ||
          code < 0)
        $fatal(1, "pump_tb: %s decision %0d garbled", list, number);
      // decisions alternate between the detector's two halves
      $display("q = %0.6e", u_pump.charge(a[0], e[0], b[0], track[0], code[3:0], 0, (number - 1) % 2));
    end
    $fclose(fd);
    $display("decisions = %0d", number);
    $finish;
  end
endmodule
