`timescale 1ns / 1ps

module cal_search_reset_tb;

    localparam real PERIOD = 25.0;
    localparam int  LIMIT = 40;
    localparam int  HOLD = 8;
    localparam int  WIDTH = 10;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'bx;
    logic [4:0] trim;
    logic       cal_done;
    logic       cal_en;
    logic       cal_reset;
    logic       cal_charge;
    logic       cal_strobe;

    cal_search dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    wire [WIDTH-1:0] outputs = {trim, cal_done, cal_en, cal_reset, cal_charge, cal_strobe};
    string           names[WIDTH] = '{"cal_strobe", "cal_charge", "cal_reset", "cal_en", "cal_done",
                                      "trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]"};
    logic [WIDTH-1:0] unknown = '0;
    bit               watching = 1'b0;

    task automatic sample;
        for (int index = 0; index < WIDTH; index++)
            if (!unknown[index] && (outputs[index] === 1'bx || outputs[index] === 1'bz)) begin
                unknown[index] = 1'b1;
                $display("error at %0.1f ns: %s is %b", $realtime, names[index], outputs[index]);
            end
    endtask

    always @(outputs)
        if (watching)
            sample();

    always @(clk) begin
        #1;
        if (watching)
            sample();
    end

    // comparator pattern, one decision a trial
    logic [4:0] pattern = 5'b10110;
    int         strobes = 0;

    always @(posedge cal_strobe) begin
        cmp = pattern[4 - strobes % 5];
        strobes++;
    end

    task automatic assert_reset;
        rst_n = 1'b0;
        #0.1;
        watching = 1'b1;
        sample();
    endtask

    task automatic run_search;
        int periods = 0;

        @(negedge clk) #3;
        rst_n = 1'b1;
        while (cal_done !== 1'b1 && periods < LIMIT) begin
            @(posedge clk);
            periods++;
        end
        if (cal_done !== 1'b1)
            $display("error: cal_done never rose in %0d periods", LIMIT);
    endtask

    initial begin
        #(PERIOD * 1.4);

        // power-up with the comparator unknown until its first strobe
        assert_reset();
        repeat (3) @(posedge clk);
        strobes = 0;
        run_search();

        // comparator powered down and floating once done
        @(negedge clk) cmp = 1'bz;
        repeat (HOLD) @(posedge clk);

        // reset in the middle of a search, the latch unknown again
        cmp = 1'bx;
        assert_reset();
        repeat (2) @(posedge clk);
        strobes = 0;
        @(negedge clk) #3;
        rst_n = 1'b1;
        repeat (9) @(posedge clk);
        #7;
        cmp = 1'bx;
        assert_reset();
        repeat (2) @(posedge clk);
        strobes = 0;
        run_search();
        @(negedge clk) cmp = 1'bz;
        repeat (HOLD) @(posedge clk);

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
