// Count a check and report the first failures, in the benches that declare checks, failures and
// PRINT_LIMIT
task automatic check(input logic condition, input string message);
    checks = checks + 1;
    if (condition !== 1'b1) begin
        failures = failures + 1;
        if (failures <= PRINT_LIMIT)
            $display("FAIL at %0.2f ns: %s", $realtime, message);
    end
endtask
