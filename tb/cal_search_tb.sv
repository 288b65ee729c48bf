`timescale 1ns / 1ps

module cal_search_tb;

    localparam real PERIOD = 25.0;
    localparam int  SEARCH = 20;
    localparam int  LATENCY = 2;
    localparam int  LIMIT = 40;
    localparam int  HOLD = 8;
    localparam real OFFSET = 0.01;

    // replica
    localparam real CURRENT = 10e-6;
    localparam real C_FIXED = 0.8e-12;
    localparam real C_STEP = 14.5e-15;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic [4:0] trim;
    logic       cal_done;
    logic       cal_en;
    logic       cal_reset;
    logic       cal_charge;
    logic       cal_strobe;

    cal_search dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 40)
            $display("error at %0.1f ns: %s", $realtime, what);
    endtask

    // replica ramp and comparator
    real     balance;
    real     ramp = 0.0;
    realtime since = 0.0;
    bit      charging = 1'b0;
    real     held = C_FIXED;

    function automatic real capacitance(input logic [4:0] code);
        return C_FIXED + code * C_STEP;
    endfunction

    // the half-step centring puts the trip at balance + 0.5, so the search lands on the nearest code
    function automatic real resistance(input real code);
        return PERIOD * 1e-9 / (C_FIXED + (code + 0.5) * C_STEP);
    endfunction

    task automatic integrate;
        if (charging)
            ramp += CURRENT * ($realtime - since) * 1e-9 / held;
        since = $realtime;
        charging = cal_charge === 1'b1 && cal_reset === 1'b0;
        held = capacitance(trim);
        if (cal_reset !== 1'b0)
            ramp = 0.0;
    endtask

    always @(cal_charge or cal_reset or trim)
        integrate();

    always @(posedge cal_strobe) begin
        integrate();
        cmp = ramp > CURRENT * resistance(balance);
    end

    // sequence monitors
    int      edges = 0;
    int      charges = 0;
    int      strobes = 0;
    realtime charge_rise;
    realtime strobe_rise;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            edges = 0;
        else
            edges++;

    always @(posedge cal_charge) begin
        charge_rise = $realtime;
        charges++;
        if (edges != LATENCY + 4 * charges - 2)
            fail($sformatf("charge pulse %0d rose on edge %0d", charges, edges));
    end

    always @(negedge cal_charge)
        if (rst_n && $realtime - charge_rise != PERIOD)
            fail($sformatf("cal_charge high for %0.3f ns", $realtime - charge_rise));

    always @(posedge cal_strobe) begin
        strobe_rise = $realtime;
        strobes++;
        if (edges != LATENCY + 4 * strobes - 1 || clk !== 1'b0)
            fail($sformatf("strobe %0d rose after edge %0d", strobes, edges));
    end

    always @(negedge cal_strobe)
        if (rst_n && $realtime - strobe_rise != PERIOD)
            fail($sformatf("cal_strobe high for %0.3f ns", $realtime - strobe_rise));

    always @(cal_charge or cal_reset)
        if (cal_charge === 1'b1 && cal_reset !== 1'b0)
            fail("cal_charge overlaps cal_reset");

    always @(clk) begin
        #1;
        if (cal_en !== !cal_done)
            fail($sformatf("cal_en %b with cal_done %b", cal_en, cal_done));
    end

    // stimulus
    function automatic int nearest(input real code);
        int rounded = $rtoi($floor(code + 0.5));
        return rounded < 0 ? 0 : rounded > 31 ? 31 : rounded;
    endfunction

    task automatic enter_reset;
        rst_n = 1'b0;
        charges = 0;
        strobes = 0;
        #1;
        repeat (2) begin
            if (trim !== 5'd16 || cal_done !== 1'b0 || cal_charge !== 1'b0 || cal_strobe !== 1'b0
                    || cal_reset !== 1'b1)
                fail($sformatf("in reset trim %0d done %b charge %b strobe %b reset %b",
                               trim, cal_done, cal_charge, cal_strobe, cal_reset));
            @(posedge clk) #1;
        end
    endtask

    task automatic leave_reset;
        @(negedge clk) #3;
        rst_n = 1'b1;
    endtask

    task automatic finish_search(input real code);
        int periods = 0;
        logic [4:0] found;

        while (cal_done !== 1'b1 && periods < LIMIT) begin
            @(posedge clk) #1;
            periods++;
        end
        if (cal_done !== 1'b1) begin
            fail($sformatf("balance %0.2f: cal_done never rose in %0d periods", code, LIMIT));
            return;
        end
        if (edges != LATENCY + SEARCH + 1)
            fail($sformatf("balance %0.2f: cal_done rose %0d periods into the search", code, edges - LATENCY - 1));
        if (charges != 5 || strobes != 5)
            fail($sformatf("balance %0.2f: %0d charge pulses and %0d strobes", code, charges, strobes));
        if (trim !== nearest(code))
            fail($sformatf("balance %0.2f: trim %0d, expected %0d", code, trim, nearest(code)));

        // held code, whatever the powered-down comparator shows
        found = trim;
        repeat (HOLD) begin
            cmp = ~cmp;
            @(posedge clk) #1;
            if (trim !== found || cal_done !== 1'b1 || cal_charge !== 1'b0 || cal_strobe !== 1'b0)
                fail($sformatf("balance %0.2f: after done trim %0d done %b charge %b strobe %b",
                               code, trim, cal_done, cal_charge, cal_strobe));
        end
        if (charges != 5 || strobes != 5)
            fail($sformatf("balance %0.2f: charge or strobe after done", code));
    endtask

    task automatic calibrate(input real code);
        balance = code;
        enter_reset();
        leave_reset();
        finish_search(code);
    endtask

    // release a set time after a rising edge
    task automatic calibrate_near_edge(input real code, input realtime after_rise);
        balance = code;
        enter_reset();
        @(posedge clk) #(after_rise);
        rst_n = 1'b1;
        finish_search(code);
    endtask

    // a second reset after the given number of clock edges, with a new balance code
    task automatic interrupt(input real first, input real second, input int clock_edges);
        balance = first;
        enter_reset();
        leave_reset();
        repeat (clock_edges) @(clk);
        #3;
        balance = second;
        enter_reset();
        leave_reset();
        finish_search(second);
    endtask

    initial begin
        #(PERIOD * 10000);
        fail("time limit");
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(PERIOD * 2.3);

        for (int code = 0; code <= 31; code++)
            calibrate(code);

        for (int code = -1; code <= 31; code++) begin
            calibrate(code + 0.5 - OFFSET);
            calibrate(code + 0.5 + OFFSET);
        end

        for (int clock_edges = 1; clock_edges <= 2 * (LATENCY + SEARCH) + 3; clock_edges += 2)
            interrupt(clock_edges % 4 == 1 ? 3.3 : 27.8, clock_edges % 4 == 1 ? 27.8 : 3.3, clock_edges);

        // releases a few ps either side of each clock edge
        for (int skew = -3; skew <= 3; skew++)
            if (skew != 0) begin
                calibrate_near_edge(skew < 0 ? 21.4 : 10.6, PERIOD + skew * 1e-3);
                calibrate_near_edge(skew < 0 ? 10.6 : 21.4, PERIOD / 2 + skew * 1e-3);
            end

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
