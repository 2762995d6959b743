// check.svh: the unit benches' check counter, `included inside each bench module: check(ok, what)
// counts a pass or prints 'FAIL: what' and counts a failure; the bench prints passed and failed at its end.
  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask
