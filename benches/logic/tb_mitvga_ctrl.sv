// Self-checking testbench for mitvga_ctrl against its own model of the register map
`timescale 1ns / 1ps

module tb_mitvga_ctrl;

    localparam real HALF_PERIOD = 50.0;

    logic       rst_n;
    logic       sclk;
    logic       cs_n;
    logic       sdi;
    logic       sdo;
    logic [4:0] code;
    logic       test_en;

    mitvga_ctrl dut (
        .rst_n(rst_n), .sclk(sclk), .cs_n(cs_n), .sdi(sdi),
        .sdo(sdo), .code(code), .test_en(test_en)
    );

    int failures = 0;
    int reset_unknown_outputs = 0;
    int transactions = 0;
    int writes = 0;
    int reads = 0;
    int short_frames = 0;
    int resets = 0;
    int seed = 20261224;
    int count = 4000;

    // register map model
    logic [4:0] model_gain;
    logic       model_mode;

    function automatic void model_reset();
        model_gain = 5'd16;
        model_mode = 1'b0;
    endfunction

    function automatic void model_write(input logic [6:0] addr, input logic [7:0] data);
        if (addr == 7'h00) model_gain = data[4:0];
        else if (addr == 7'h01) model_mode = data[0];
    endfunction

    function automatic logic [7:0] model_read(input logic [6:0] addr);
        if (addr == 7'h00) return {3'b000, model_gain};
        if (addr == 7'h01) return {7'b0000000, model_mode};
        return 8'h00;
    endfunction

    // checks
    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL %0t: %s", $time, what);
    endtask

    task automatic check_outputs(input string where);
        if (code !== model_gain)
            fail($sformatf("%s: code %b, expected %b", where, code, model_gain));
        if (test_en !== model_mode)
            fail($sformatf("%s: test_en %b, expected %b", where, test_en, model_mode));
        if (sdo !== 1'b0)
            fail($sformatf("%s: sdo %b between frames, expected 0", where, sdo));
    endtask

    // The code must move once per write, in one step, so every change of the
    // bus is counted, and sdo may change only on a falling edge of sclk.
    int code_changes = 0;
    bit watching = 0;

    always @(code)
        if (watching) code_changes++;

    always @(sdo)
        if (watching && rst_n === 1'b1 && cs_n === 1'b0 && sclk !== 1'b0)
            fail($sformatf("sdo changed to %b while sclk is %b", sdo, sclk));

    // SPI master, mode 0
    // Bits are driven half a period before each rising edge and sdo is read
    // at the edge, as a microcontroller samples it.
    task automatic frame(input logic [15:0] word, input int bits, output logic [7:0] received,
                         input logic expect_read, input logic [7:0] expected);
        logic [4:0] code_before;
        received = 8'h00;
        code_before = code;
        cs_n = 1'b0;
        for (int i = 0; i < bits; i++) begin
            sdi = word[15 - i];
            #(HALF_PERIOD);
            if (i == 15 && code !== code_before)
                fail($sformatf("code moved before the 16th rising edge (%b to %b)", code_before, code));
            sclk = 1'b1;
            if (i >= 8) begin
                received[15 - i] = sdo;
                if (sdo !== (expect_read ? expected[15 - i] : 1'b0))
                    fail($sformatf("sdo at frame bit %0d is %b, expected %b", 15 - i, sdo,
                                   expect_read ? expected[15 - i] : 1'b0));
            end else if (sdo !== 1'b0) begin
                fail($sformatf("sdo at frame bit %0d is %b, expected 0", 15 - i, sdo));
            end
            #(HALF_PERIOD);
            sclk = 1'b0;
        end
        sdi = 1'b0;
        #(HALF_PERIOD);
        cs_n = 1'b1;
        #(HALF_PERIOD);
    endtask

    task automatic write(input logic [6:0] addr, input logic [7:0] data);
        logic [7:0] ignored;
        logic [4:0] gain_before;
        gain_before = model_gain;
        code_changes = 0;
        frame({1'b0, addr, data}, 16, ignored, 1'b0, 8'h00);
        model_write(addr, data);
        if (code_changes != (model_gain != gain_before ? 1 : 0))
            fail($sformatf("write to %h: code changed %0d times", addr, code_changes));
        check_outputs($sformatf("after write %h <= %h", addr, data));
        writes++;
        transactions++;
    endtask

    task automatic read(input logic [6:0] addr, input logic [7:0] filler);
        logic [7:0] received;
        code_changes = 0;
        frame({1'b1, addr, filler}, 16, received, 1'b1, model_read(addr));
        if (code_changes != 0)
            fail($sformatf("read of %h changed the code", addr));
        check_outputs($sformatf("after read %h", addr));
        reads++;
        transactions++;
    endtask

    task automatic short_frame(input logic [15:0] word, input int bits);
        logic [7:0] ignored;
        code_changes = 0;
        frame(word, bits, ignored, word[15], model_read(word[14:8]));
        if (code_changes != 0)
            fail($sformatf("frame cut after %0d bits changed the code", bits));
        check_outputs($sformatf("after a frame of %0d bits", bits));
        short_frames++;
        transactions++;
    endtask

    // Reset lands in the middle of a frame when bits is above zero.
    task automatic reset_pulse(input logic [15:0] word, input int bits);
        cs_n = 1'b0;
        for (int i = 0; i < bits; i++) begin
            sdi = word[15 - i];
            #(HALF_PERIOD) sclk = 1'b1;
            #(HALF_PERIOD) sclk = 1'b0;
        end
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #(HALF_PERIOD / 2) cs_n = 1'b1;
        #(HALF_PERIOD);
        rst_n = 1'b1;
        model_reset();
        #(HALF_PERIOD);
        check_outputs($sformatf("after a reset %0d bits into a frame", bits));
        resets++;
        transactions++;
    endtask

    function automatic logic [6:0] pick_addr();
        int choice = $unsigned($random(seed)) % 8;
        if (choice < 3) return 7'h00;
        if (choice < 6) return 7'h01;
        return 7'($random(seed));
    endfunction

    // reset test
    // Every register starts unknown and every input but rst_n is unknown while
    // reset is held, then the inputs go idle before reset is released.
    task automatic reset_test();
        logic [6:0] unknown;
        rst_n = 1'b0;
        sclk = 1'bx;
        cs_n = 1'bx;
        sdi = 1'bx;
        #(HALF_PERIOD);
        sclk = 1'b0;
        #(HALF_PERIOD);
        sclk = 1'b1;
        #(HALF_PERIOD);
        sclk = 1'b0;
        cs_n = 1'b1;
        sdi = 1'b0;
        #(HALF_PERIOD);
        unknown = {$isunknown(sdo), $isunknown(test_en), $isunknown(code[4]), $isunknown(code[3]),
                   $isunknown(code[2]), $isunknown(code[1]), $isunknown(code[0])};
        rst_n = 1'b1;
        #(HALF_PERIOD);
        unknown |= {$isunknown(sdo), $isunknown(test_en), $isunknown(code[4]), $isunknown(code[3]),
                    $isunknown(code[2]), $isunknown(code[1]), $isunknown(code[0])};
        reset_unknown_outputs = $countones(unknown);
        if (unknown != 0)
            $display("unknown after reset: sdo test_en code[4:0] = %b", unknown);
    endtask

    initial begin
        logic [7:0] data;
        int kind;
        int bits;

        $timeformat(-9, 0, " ns", 0);
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("transactions=%d", count));

        reset_test();
        model_reset();
        check_outputs("after the reset test");
        watching = 1;

        // directed
        read(7'h00, 8'h00);
        read(7'h01, 8'hff);
        write(7'h00, 8'h1f);
        write(7'h00, 8'h00);
        write(7'h00, 8'hea);
        read(7'h00, 8'h00);
        write(7'h01, 8'h01);
        read(7'h01, 8'h00);
        write(7'h01, 8'hfe);
        write(7'h7f, 8'hff);
        write(7'h02, 8'h1f);
        read(7'h7f, 8'h00);
        read(7'h02, 8'h00);
        write(7'h00, 8'h10);
        write(7'h00, 8'h0f);
        write(7'h01, 8'h01);
        short_frame({1'b0, 7'h00, 8'h05}, 15);
        short_frame({1'b0, 7'h01, 8'h00}, 15);
        short_frame({1'b0, 7'h00, 8'h05}, 1);
        short_frame({1'b1, 7'h00, 8'h00}, 12);
        read(7'h00, 8'h00);
        reset_pulse({1'b0, 7'h00, 8'h03}, 15);
        read(7'h00, 8'h00);
        read(7'h01, 8'h00);

        // random
        while (transactions < count) begin
            kind = $unsigned($random(seed)) % 100;
            data = 8'($random(seed));
            if (kind < 40) begin
                write(pick_addr(), data);
            end else if (kind < 80) begin
                read(pick_addr(), data);
            end else if (kind < 96) begin
                bits = 1 + $unsigned($random(seed)) % 15;
                short_frame({1'($random(seed)), pick_addr(), data}, bits);
            end else begin
                bits = $unsigned($random(seed)) % 16;
                reset_pulse({1'($random(seed)), pick_addr(), data}, bits);
            end
        end

        $display("transactions = %0d", transactions);
        $display("writes = %0d", writes);
        $display("reads = %0d", reads);
        $display("short_frames = %0d", short_frames);
        $display("resets = %0d", resets);
        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
        $finish;
    end

endmodule
