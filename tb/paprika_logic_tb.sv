// ------------------------------------------------------------------------------
// paprika_logic_tb.sv: logic around a behavioural loop model
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module paprika_logic_tb;

    // ------------------------------------------------------------------------------
    // Loop model
    // ------------------------------------------------------------------------------

    localparam real VMID     = 0.575;
    localparam real VLOW     = 0.35;
    localparam real VHIGH    = 0.80;
    localparam real VDD      = 1.2;
    localparam real TARGET   = 8.0;          // GHz
    localparam real COUNT    = 0.03125;      // GHz at the oscillator per count
    localparam real RESIDUAL = 0.18;         // V about vmid
    localparam real TAU      = 600.0;        // ns, settled in about 3 us
    localparam real SLEW     = 0.78e-3;      // V/ns, 50 uA into 64.3 pF
    localparam real STEP     = 10.0;         // ns
    localparam real KICK     = 1.15;         // V

    // Logic states as the status register reads them
    localparam int OFF    = 0;
    localparam int WAIT   = 1;
    localparam int SEARCH = 2;
    localparam int TRACK  = 3;
    localparam int FAILED = 4;

    logic       cfg_clk   = 1'b0;
    logic       rst_n     = 1'b0;
    logic       fb_count  = 1'b0;
    logic [3:0] reg_addr  = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_we    = 1'b0;
    logic [7:0] reg_rdata;
    logic       en;
    logic       rstb;
    logic       hold;
    logic [2:0] band;
    logic [1:0] cp_gain;
    logic       lock;

    paprika_logic dut (.*);

    always #4 cfg_clk = ~cfg_clk;

    real    low_ghz  [8];
    real    high_ghz [8];
    real    vctrl        = VMID;
    real    divider_max  = 100.0;
    bit     forced       = 1'b0;
    real    forced_v     = VMID;
    bit     pinned       = 1'b0;
    real    pinned_phase = 0.0;
    integer seed         = 20261220;
    string  bands_path;

    function automatic real oscillator(input int code, input real v);
        return low_ghz[code] + (high_ghz[code] - low_ghz[code]) * (v - VLOW) / (VHIGH - VLOW);
    endfunction

    function automatic real lock_point(input int code);
        real v;
        if (high_ghz[code] == low_ghz[code])
            return VMID;
        v = VLOW + (TARGET - low_ghz[code]) * (VHIGH - VLOW) / (high_ghz[code] - low_ghz[code]);
        return v < 0.0 ? 0.0 : (v > VDD ? VDD : v);
    endfunction

    function automatic bit chain_running();
        return en === 1'b1 && rstb === 1'b1 && oscillator(band, vctrl) <= divider_max;
    endfunction

    // Pump and filter, first order with the chain running. With no feedback
    // edge the pump drives up at full current, as it does in a runaway.
    always #(STEP) begin
        if (hold !== 1'b0 || en !== 1'b1)
            vctrl = VMID;
        else if (forced)
            vctrl = forced_v;
        else if (!chain_running())
            vctrl = vctrl + SLEW * STEP > VDD ? VDD : vctrl + SLEW * STEP;
        else
            vctrl = vctrl + (lock_point(band) - vctrl) * STEP / TAU;
    end

    // Feedback chain, oscillator divided by 128
    initial begin : feedback
        bit  started;
        real fraction;
        started = 1'b0;
        forever begin
            if (!chain_running()) begin
                fb_count = 1'b0;
                started  = 1'b0;
                #1;
            end else if (!started) begin
                started = 1'b1;
                if (pinned) begin
                    @(posedge cfg_clk);
                    #(pinned_phase);
                end else begin
                    fraction = (($random(seed) & 32'h7fffffff) % 1000000) / 1.0e6;
                    #(fraction * 128.0 / oscillator(band, vctrl));
                end
                fb_count = 1'b1;
            end else begin
                #(64.0 / oscillator(band, vctrl));
                fb_count = ~fb_count;
            end
        end
    end

    // ------------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------------

    int  searches;
    int  trials;
    int  trial_band  [8];
    int  trial_count [8];
    bit  held_in_search;
    real search_at;
    real lock_at;
    int  windows;
    int  window_count [64];
    int  low_windows;
    int  state_now;

    assign state_now = int'(dut.state);

    always @(posedge cfg_clk) begin
        if (dut.search_start) begin
            searches  = searches + 1;
            trials    = 0;
            search_at = $realtime;
        end
        if (dut.count_done && state_now == SEARCH && trials < 8) begin
            trial_band[trials]  = band;
            trial_count[trials] = dut.count;
            trials = trials + 1;
            if (hold !== 1'b1 || vctrl != VMID)
                held_in_search = 1'b0;
        end
        if (dut.count_done && state_now == TRACK) begin
            if (windows < 64)
                window_count[windows] = dut.count;
            windows = windows + 1;
            if (dut.count < 254)
                low_windows = low_windows + 1;
        end
    end

    always @(posedge lock)
        lock_at = $realtime;

    // ------------------------------------------------------------------------------
    // Case bookkeeping
    // ------------------------------------------------------------------------------

    int    cases    = 0;
    int    failures = 0;
    bit    case_ok;
    string case_name;
    string misses;

    task automatic open_case(input string name);
        case_name = name;
        case_ok   = 1'b1;
        misses    = "";
        cases     = cases + 1;
    endtask

    task automatic expect_that(input bit condition, input string what);
        if (!condition) begin
            case_ok = 1'b0;
            misses  = {misses, " [missed: ", what, "]"};
        end
    endtask

    task automatic close_case(input string checked);
        if (!case_ok)
            failures = failures + 1;
        $display("%s %s: %s%s", case_ok ? "PASS" : "MISS", case_name, checked, misses);
    endtask

    // ------------------------------------------------------------------------------
    // Band tables
    // ------------------------------------------------------------------------------

    task automatic load_table(input string corner, input real shift);
        integer fd;
        integer code;
        integer found;
        real    low;
        real    high;
        reg     [8*256:1] line;
        string  name;
        fd = $fopen(bands_path, "r");
        if (fd == 0)
            $fatal(1, "error: cannot open band table %s", bands_path);
        found = 0;
        // Header lines start with '#' and scan short
        while ($fgets(line, fd) > 0) begin
            if ($sscanf(line, "%s %d %f %f", name, code, low, high) == 4
                    && name == corner && code >= 0 && code < 8) begin
                low_ghz[code]  = low + shift;
                high_ghz[code] = high + shift;
                found = found + 1;
            end
        end
        $fclose(fd);
        if (found != 8)
            $fatal(1, "error: %0d bands of corner %s in %s", found, corner, bands_path);
    endtask

    // Even steps of 125 MHz at 670 MHz/V, band 3 at vmid reading 254 counts
    task automatic load_even_table(input real vmid_band3);
        for (int code = 0; code < 8; code++) begin
            low_ghz[code]  = vmid_band3 + 0.125 * (code - 3) - 0.67 * (VMID - VLOW);
            high_ghz[code] = vmid_band3 + 0.125 * (code - 3) + 0.67 * (VHIGH - VMID);
        end
    endtask

    task automatic load_flat_table();
        for (int code = 0; code < 8; code++) begin
            low_ghz[code]  = TARGET;
            high_ghz[code] = TARGET;
        end
    endtask

    // Band nearest the target at vmid, lower on a tie, and a second band
    // accepted when the two are within one count of each other
    task automatic expected_band(output int best, output int other);
        real distance [8];
        best = 0;
        for (int code = 0; code < 8; code++) begin
            distance[code] = oscillator(code, VMID) - TARGET;
            if (distance[code] < 0.0)
                distance[code] = -distance[code];
            if (distance[code] < distance[best])
                best = code;
        end
        other = best;
        for (int code = 0; code < 8; code++)
            if (code != best && distance[code] - distance[best] < COUNT)
                other = code;
    endtask

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    task automatic clear_monitors();
        searches       = 0;
        trials         = 0;
        held_in_search = 1'b1;
        search_at      = -1.0;
        lock_at        = -1.0;
        windows        = 0;
        low_windows    = 0;
    endtask

    task automatic power_on();
        rst_n       = 1'b0;
        reg_we      = 1'b0;
        forced      = 1'b0;
        divider_max = 100.0;
        vctrl       = VMID;
        repeat (10) @(posedge cfg_clk);
        clear_monitors();
        @(negedge cfg_clk);
        rst_n = 1'b1;

        // Writes are lost while the release passes the reset synchroniser
        wait_cycles(3);
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge cfg_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge cfg_clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge cfg_clk);
        reg_addr = address;
        @(negedge cfg_clk);
        data = reg_rdata;
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge cfg_clk);
    endtask

    // Bounded waits, by cfg_clk cycles
    task automatic wait_lock(input int cycles, output bit seen);
        seen = 1'b0;
        for (int i = 0; i < cycles && !seen; i++) begin
            @(posedge cfg_clk);
            seen = lock === 1'b1;
        end
    endtask

    task automatic wait_unlock(input int cycles, output bit seen);
        seen = 1'b0;
        for (int i = 0; i < cycles && !seen; i++) begin
            @(posedge cfg_clk);
            seen = lock === 1'b0;
        end
    endtask

    task automatic wait_state(input int target, input int cycles, output bit seen);
        seen = 1'b0;
        for (int i = 0; i < cycles && !seen; i++) begin
            @(posedge cfg_clk);
            seen = state_now == target;
        end
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    // 4 us wait, four trials and margin, in cfg_clk cycles
    localparam int LOCK_CYCLES = 5000;

    // Side -1 or 1 moves the table so that the target sits on the low or high
    // end of the band nearest it
    task automatic locking_case(input string name, input string corner, input int side);
        bit         seen;
        int         best;
        int         other;
        real        settled;
        real        lock_time;
        string      timing;
        logic [7:0] status;
        open_case(name);
        load_table(corner, 0.0);
        if (side != 0) begin
            expected_band(best, other);
            load_table(corner, TARGET - (side > 0 ? high_ghz[best] : low_ghz[best]));
        end
        expected_band(best, other);
        power_on();
        wait_lock(LOCK_CYCLES, seen);
        lock_time = (lock_at - search_at) / 1000.0;
        expect_that(seen, "lock");
        expect_that(band == best || band == other, $sformatf("band %0d or %0d", best, other));
        expect_that(lock_time > 0.0 && lock_time <= 30.0, "lock within 30 us of the search start");
        wait_cycles(1000);
        settled = vctrl;
        expect_that(settled >= VMID - RESIDUAL && settled <= VMID + RESIDUAL, "lock point within vmid +-0.18 V");
        wait_cycles(2000);
        read_register(4'h4, status);
        expect_that(status[0] && !status[1] && !status[2], "status lock, no loss, no cal_fail");
        expect_that(hold === 1'b0 && lock === 1'b1, "hold low and lock held");
        expect_that(held_in_search, "vctrl held at vmid in every trial");
        timing = "no lock";
        if (lock_at > search_at && search_at >= 0.0)
            timing = $sformatf("lock %.2f us after the search start", lock_time);
        close_case($sformatf("band %0d (nearest %0d), vctrl %.3f V, %0d trials, %s", band, best, settled, trials,
                             timing));
    endtask

    task automatic overlap_case();
        bit seen;
        open_case("overlap_tie");
        load_even_table(TARGET - 2.0 * COUNT);
        power_on();
        wait_lock(LOCK_CYCLES, seen);
        expect_that(seen, "lock");
        expect_that(trials == 3, "three trials");
        expect_that(trial_count[1] == 254 || trial_count[2] == 254, "band 3 reads 254");
        expect_that(trial_count[0] == 258, "band 4 reads 258");
        expect_that(band == 3, "tie keeps band 3");
        wait_cycles(1000);
        expect_that(vctrl >= VMID - RESIDUAL && vctrl <= VMID + RESIDUAL, "lock point within vmid +-0.18 V");
        close_case($sformatf("counts 254 and 258 about 256, chose band %0d, vctrl %.3f V", band, vctrl));
    endtask

    task automatic band_zero_case();
        bit  seen;
        open_case("band_zero");
        load_table("tt", 0.0);
        load_table("tt", TARGET - oscillator(0, VMID));
        power_on();
        wait_lock(LOCK_CYCLES, seen);
        expect_that(seen, "lock");
        expect_that(trials == 4, "four trials");
        expect_that(trials == 4 && trial_band[3] == 0, "fourth trial on band 0");
        expect_that(trial_count[0] > 256 && trial_count[1] > 256 && trial_count[2] > 256, "three trials read high");
        expect_that(band == 0, "band 0");
        close_case($sformatf("trials on bands %0d %0d %0d %0d, chose band %0d", trial_band[0], trial_band[1],
                             trial_band[2], trial_band[3], band));
    endtask

    task automatic cal_fail_case(input string name, input real shift);
        bit         seen;
        bit         held;
        logic [7:0] status;
        open_case(name);
        load_table("tt", shift);
        power_on();
        wait_state(FAILED, LOCK_CYCLES, seen);
        expect_that(seen, "calibration failed");
        held = 1'b1;
        for (int i = 0; i < 3000; i++) begin
            @(posedge cfg_clk);
            if (hold !== 1'b1 || lock !== 1'b0 || vctrl != VMID)
                held = 1'b0;
        end
        expect_that(held, "hold kept, vctrl at vmid, no lock for 24 us");
        read_register(4'h4, status);
        expect_that(status[2] && !status[0] && status[5:3] == 3'(FAILED), "status cal_fail");
        close_case($sformatf("band %0d, last trial %0d counts, cal_fail with hold kept", band,
                             trials > 0 ? trial_count[trials - 1] : -1));
    endtask

    // Band 0 reads 260 and then 261, against the limit of 4 counts
    task automatic cal_limit_case();
        bit seen;
        bit failed;
        open_case("cal_fail_limit");
        load_even_table(TARGET + 4.0 * COUNT + 0.375);
        power_on();
        wait_lock(LOCK_CYCLES, seen);
        expect_that(seen && band == 0 && trial_count[3] == 260, "260 locks in band 0");

        load_even_table(TARGET + 5.0 * COUNT + 0.375);
        power_on();
        wait_state(FAILED, LOCK_CYCLES, failed);
        expect_that(failed && band == 0 && trial_count[3] == 261, "261 fails");
        close_case("band 0 chosen on 260 counts locks, on 261 counts sets cal_fail");
    endtask

    task automatic loss_case(input string name, input bit relock);
        bit         seen;
        bit         never_held;
        logic [7:0] status;
        int         first_band;
        int         searches_before;
        open_case(name);
        load_table("tt", 0.0);
        power_on();
        if (!relock)
            write_register(4'h0, 8'h01);
        wait_lock(LOCK_CYCLES, seen);
        expect_that(seen, "first lock");
        first_band = band;
        searches_before = searches;
        wait_cycles(600);

        // Loop opened, vctrl pulled low until 2 us after the loss
        forced   = 1'b1;
        forced_v = 0.25;
        wait_unlock(2000, seen);
        expect_that(seen, "lock lost");
        never_held = 1'b1;
        for (int i = 0; i < 250; i++) begin
            @(posedge cfg_clk);
            if (hold !== 1'b0)
                never_held = 1'b0;
        end
        forced = 1'b0;
        read_register(4'h4, status);
        expect_that(status[1], "loss-of-lock flag");

        if (relock) begin
            expect_that(searches == searches_before + 1, "search rerun");
            wait_lock(LOCK_CYCLES, seen);
            expect_that(seen, "relock");
            expect_that(band == first_band, "same band");
        end else begin
            expect_that(searches == searches_before, "no search");
            expect_that(never_held, "pump left on");
            wait_lock(LOCK_CYCLES, seen);
            expect_that(seen, "lock again in the same band");
            expect_that(state_now == TRACK, "still tracking");
        end

        // Sticky until cleared
        wait_cycles(500);
        read_register(4'h4, status);
        expect_that(status[1] && status[0], "flag kept after lock returns");
        write_register(4'h4, 8'h02);
        read_register(4'h4, status);
        expect_that(!status[1] && status[0], "flag cleared by a write");
        close_case($sformatf("lock lost with vctrl forced to 0.25 V, %0d search(es) after, lock again in band %0d, flag cleared",
                             searches - searches_before, band));
    endtask

    task automatic runaway_case();
        bit  seen;
        int  best;
        int  other;
        int  top;
        int  searches_before;
        int  first_band;
        real highest;
        real reach;
        real rail;
        open_case("runaway");
        load_table("tt", 0.0);
        expected_band(best, other);

        // The divider stops between the highest trial and the lock band's
        // reach, so the search itself still counts every trial.
        top     = best + 2 > 7 ? 7 : (best + 2 < 4 ? 4 : best + 2);
        highest = oscillator(top, VMID);
        reach   = oscillator(best, KICK);
        expect_that(reach > highest, $sformatf("table leaves room for the divider limit (%.3f > %.3f GHz)", reach, highest));
        power_on();
        divider_max = 0.5 * (highest + reach);
        wait_lock(LOCK_CYCLES, seen);
        expect_that(seen, "first lock");
        first_band      = band;
        searches_before = searches;
        wait_cycles(600);

        // Kick above the divider's range
        forced   = 1'b1;
        forced_v = KICK;
        wait_cycles(20);
        forced         = 1'b0;
        held_in_search = 1'b1;
        low_windows    = 0;
        wait_unlock(2000, seen);
        rail = vctrl;
        expect_that(seen, "lock lost");
        expect_that(low_windows > 0, "count reads low");
        wait_lock(LOCK_CYCLES, seen);
        expect_that(seen, "relock");
        expect_that(searches == searches_before + 1, "search rerun");
        expect_that(held_in_search, "vctrl held at vmid in every trial");
        expect_that(band == first_band, "same band");
        close_case($sformatf("divider stops above %.3f GHz, vctrl ran to %.2f V, search rerun at vmid, relock in band %0d",
                             divider_max, rail, band));
    endtask

    task automatic reset_case();
        bit  seen;
        bit  quiet;
        int  best;
        int  other;
        real released;
        open_case("reset_mid_search");
        load_table("tt", 0.0);
        expected_band(best, other);
        power_on();
        wait_state(SEARCH, 1000, seen);
        expect_that(seen, "search started");
        wait_cycles(700);
        expect_that(state_now == SEARCH && trials == 1, "reset lands in the second trial");

        rst_n = 1'b0;
        wait_cycles(2);
        quiet = en === 1'b0 && rstb === 1'b0 && hold === 1'b1 && lock === 1'b0 && band === 3'd4
                && cp_gain === 2'd1 && reg_rdata === 8'd0;
        wait_cycles(20);
        quiet = quiet && fb_count === 1'b0;
        expect_that(quiet, "reset values while rst_n is low");
        clear_monitors();
        @(negedge cfg_clk);
        rst_n    = 1'b1;
        released = $realtime;

        wait_lock(LOCK_CYCLES, seen);
        expect_that(seen, "lock after reset");
        expect_that(searches == 1, "one new search");
        expect_that(search_at - released >= 4000.0, "start-up wait repeated");
        expect_that(band == best || band == other, "band");
        close_case($sformatf("reset in trial 2, outputs at reset values, search %.2f us after release, lock in band %0d",
                             (search_at - released) / 1000.0, band));
    endtask

    task automatic manual_case();
        bit  seen;
        int  best;
        int  other;
        int  code;
        open_case("manual_band");
        load_table("tt", 0.0);
        expected_band(best, other);
        code = best == 7 ? 6 : best + 1;
        power_on();
        write_register(4'h1, 8'(code));
        write_register(4'h0, 8'h07);
        expect_that(band == code, "band follows the register");
        wait_lock(LOCK_CYCLES, seen);
        expect_that(seen, "lock");
        expect_that(searches == 0 && trials == 0, "no search");
        expect_that(band == code, "band kept");
        wait_cycles(1000);
        close_case($sformatf("band %0d set by register, no search, lock at vctrl %.3f V", band, vctrl));
    endtask

    // Band 3 tops out at exactly 254 counts, so vctrl rests on the rail and
    // every window sits two counts low
    task automatic tolerance_case();
        bit         quiet;
        bit         seen;
        logic [7:0] status;
        int         first;
        open_case("lock_tolerance");
        load_table("tt", 0.0);
        load_table("tt", TARGET - 2.0 * COUNT - oscillator(3, VDD));
        power_on();
        write_register(4'h1, 8'h03);
        write_register(4'h0, 8'h07);
        wait_state(TRACK, 1000, seen);

        // The first window still sees vctrl climbing and may flag a loss
        wait_cycles(3 * 512);
        write_register(4'h4, 8'h02);
        wait_cycles(512);
        quiet = 1'b1;
        first = windows;
        for (int i = 0; i < 4 * 512; i++) begin
            @(posedge cfg_clk);
            if (lock !== 1'b0)
                quiet = 1'b0;
        end
        for (int i = first; i < windows && i < 64; i++)
            if (window_count[i] != 254)
                quiet = 1'b0;
        read_register(4'h4, status);
        expect_that(quiet && windows - first >= 3 && !status[1], "254 with tolerance 1: no lock and no loss");

        write_register(4'h3, 8'h02);
        wait_lock(3 * 512, seen);
        expect_that(seen, "tolerance 2 locks");

        write_register(4'h3, 8'h01);
        wait_unlock(3 * 512, seen);
        read_register(4'h4, status);
        expect_that(!seen && !status[1], "back to 1 keeps lock, two counts is not loss");

        write_register(4'h3, 8'h00);
        wait_unlock(2 * 512, seen);
        read_register(4'h4, status);
        expect_that(seen && status[1], "tolerance 0 loses lock");
        close_case("windows of 254 counts against tolerances 1, 2, 1 and 0");
    endtask

    task automatic register_case();
        logic [7:0] data;
        open_case("registers");
        load_table("tt", 0.0);
        power_on();
        wait_cycles(4);
        read_register(4'h0, data);  expect_that(data == 8'h03, "control resets to enable and auto_relock");
        read_register(4'h1, data);  expect_that(data == 8'h04, "band resets to 4");
        read_register(4'h2, data);  expect_that(data == 8'h01, "cp_gain resets to 1");
        read_register(4'h3, data);  expect_that(data == 8'h01, "tolerance resets to 1");
        read_register(4'h4, data);  expect_that(data == 8'h08, "status reads the start-up wait");
        read_register(4'h5, data);  expect_that(data == 8'h00, "count low resets to 0");
        read_register(4'h6, data);  expect_that(data == 8'h00, "count high resets to 0");
        read_register(4'hf, data);  expect_that(data == 8'h00, "unmapped reads 0");
        expect_that(cp_gain == 2'd1 && band == 3'd4, "ports at reset values");

        write_register(4'h2, 8'hff);
        read_register(4'h2, data);  expect_that(data == 8'h03 && cp_gain == 2'd3, "cp_gain written");
        write_register(4'h3, 8'h35);
        read_register(4'h3, data);  expect_that(data == 8'h05, "tolerance written");
        write_register(4'h1, 8'h06);
        read_register(4'h1, data);  expect_that(data == 8'h06 && band == 3'd4, "band register written, search band kept");
        write_register(4'h5, 8'hff);
        read_register(4'h5, data);  expect_that(data == 8'h00, "count is read-only");
        write_register(4'hf, 8'hff);
        read_register(4'hf, data);  expect_that(data == 8'h00, "unmapped write ignored");
        write_register(4'h0, 8'h07);
        read_register(4'h0, data);  expect_that(data == 8'h07 && band == 3'd6, "manual band on the port");

        write_register(4'h0, 8'h06);
        wait_cycles(3);
        expect_that(en === 1'b0 && rstb === 1'b0 && hold === 1'b1 && state_now == OFF, "enable cleared turns off");
        write_register(4'h0, 8'h03);
        wait_cycles(3);
        expect_that(en === 1'b1 && rstb === 1'b1 && state_now == WAIT, "enable set restarts");
        read_register(4'h4, data);  expect_that(data == 8'h08, "status write of 0 changes nothing");
        close_case("reset values, writes and reads of all seven registers, read-only and unmapped addresses, enable");
    endtask

    task automatic synchroniser_case();
        real phases [18];
        bit  seen;
        int  checked;
        int  wrong;
        for (int i = 0; i < 16; i++)
            phases[i] = 0.5 * i;
        phases[16] = 0.001;
        phases[17] = 7.999;
        open_case("synchroniser_phase");
        load_flat_table();
        pinned  = 1'b1;
        checked = 0;
        wrong   = 0;
        foreach (phases[k]) begin
            pinned_phase = phases[k];
            power_on();
            wait_lock(LOCK_CYCLES, seen);
            expect_that(seen, $sformatf("lock at %.3f ns", phases[k]));
            wait_cycles(3 * 512 + 20);
            for (int i = 0; i < trials; i++) begin
                checked = checked + 1;
                if (trial_count[i] != 256)
                    wrong = wrong + 1;
            end
            for (int i = 0; i < windows && i < 64; i++) begin
                checked = checked + 1;
                if (window_count[i] != 256)
                    wrong = wrong + 1;
            end
        end
        pinned = 1'b0;
        expect_that(checked >= 18 * 7, "seven windows a phase");
        expect_that(wrong == 0, $sformatf("%0d windows away from 256", wrong));
        close_case($sformatf("fb_count locked to cfg_clk at 18 phases from 0 to 7.999 ns, %0d windows, every one 256",
                             checked));
    endtask

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("bands=%s", bands_path))
            bands_path = "tests/cases/vco_bands.txt";
        clear_monitors();

        locking_case("midband_tt", "tt", 0);
        register_case();
        locking_case("midband_ss", "ss", 0);
        locking_case("midband_ff", "ff", 0);
        locking_case("band_edge_high", "tt", 1);
        locking_case("band_edge_low", "tt", -1);
        overlap_case();
        band_zero_case();
        cal_fail_case("cal_fail_low", -1.2);
        cal_fail_case("cal_fail_high", 1.2);
        cal_limit_case();
        loss_case("loss_relock", 1'b1);
        loss_case("loss_no_relock", 1'b0);
        runaway_case();
        reset_case();
        manual_case();
        tolerance_case();
        synchroniser_case();

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
