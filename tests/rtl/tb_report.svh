// ----------------------------------------------------------------------------
// tb_report.svh          pass and fail tally of the logic testbenches
// ----------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed = passed + 1;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed = failed + 1;
            $display("FAIL %s: %s", name, detail);
        end
    endtask
