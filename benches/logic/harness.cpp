#include <cstdint>
#include <cstdio>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vcal_fsm.h"
#include "Vcal_fsm___024root.h"
#include "verilated.h"

namespace {

constexpr int64_t REF_PERIOD_FS = 30517578125;  // 1 s / 32768, exactly
constexpr int64_t REF_HIGH_FS = REF_PERIOD_FS / 2;
constexpr int CAL_CYCLES = 64;
constexpr int MAX_PERIODS = 40;  // two attempts take 28
constexpr int EXTRA_EDGES = 16;
constexpr uint32_t SEARCH_FIRST = 1, SEARCH_LAST = 3;  // BITS, NEIGHBOUR and RECOUNT in the logic's state

struct Curve {
    std::string name;
    int settled_from = 0;
    std::map<int, std::pair<int64_t, int64_t>> periods;  // coarse * 32 + fine -> early, late
    std::vector<std::pair<int64_t, int64_t>> phases;
};

struct Snapshot {
    uint32_t coarse, fine, div_en, settle, cal_done, cal_error, state, counter, distance, kept, probe, restarted, ref_sync;

    bool operator==(const Snapshot& other) const {
        return coarse == other.coarse && fine == other.fine && div_en == other.div_en && settle == other.settle &&
               cal_done == other.cal_done && cal_error == other.cal_error && state == other.state &&
               counter == other.counter && distance == other.distance && kept == other.kept && probe == other.probe &&
               restarted == other.restarted && ref_sync == other.ref_sync;
    }
};

class Run {
  public:
    Run(const Curve& curve, int64_t ref_start, int64_t clock_start)
        : curve_(curve), ref_start_(ref_start), clock_start_(clock_start) {
        context_ = std::make_unique<VerilatedContext>();
        dut_ = std::make_unique<Vcal_fsm>(context_.get());
        std::ostringstream label;
        label << curve.name << " ref " << ref_start << " fs, clock " << clock_start << " fs";
        label_ = label.str();
    }

    int checks = 0;
    int failures = 0;

    void simulate();

  private:
    const Curve& curve_;
    int64_t ref_start_, clock_start_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vcal_fsm> dut_;
    std::string label_;
    int wake_pattern_ = 0x5a3;
    bool wake_gated_ = true;

    void check(bool good, const std::string& what) {
        ++checks;
        if (!good) {
            ++failures;
            std::printf("failure: %s: %s\n", label_.c_str(), what.c_str());
        }
    }

    Snapshot snapshot() {
        auto* root = dut_->rootp;
        return {dut_->coarse,
                dut_->fine,
                dut_->div_en,
                dut_->settle,
                dut_->cal_done,
                dut_->cal_error,
                root->cal_fsm__DOT__state,
                root->cal_fsm__DOT__counter,
                root->cal_fsm__DOT__distance,
                root->cal_fsm__DOT__kept_distance,
                root->cal_fsm__DOT__probe,
                root->cal_fsm__DOT__restarted,
                root->cal_fsm__DOT__ref_sync};
    }

    // Reference level at a time; a rise that meets a clock edge is seen by that edge.
    bool reference(int64_t time) const {
        if (time < ref_start_) return false;  // low before its first rise
        return (time - ref_start_) % REF_PERIOD_FS < REF_HIGH_FS;
    }

    bool next_wake() {
        wake_pattern_ = (wake_pattern_ * 1103515245 + 12345) & 0x7fffffff;
        return (wake_pattern_ >> 16) & 1;
    }

    void settle_inputs(int64_t time) {
        dut_->ref_32k = reference(time);
        dut_->eval();
    }

    void clock_edge() {
        dut_->clk = 1;
        dut_->eval();
        dut_->clk = 0;
        dut_->eval();
    }

    void check_wake() {
        dut_->wake = next_wake();
        dut_->eval();
        wake_gated_ = wake_gated_ && dut_->wake_out == (dut_->wake && dut_->cal_done);
    }
};

void Run::simulate() {
    // RESET WITH THE CLOCK RUNNING
    // A few edges with rst_n high come first, so that its fall is an event and its effect before any edge shows.
    dut_->rst_n = 1;
    dut_->clk = 0;
    dut_->wake = 1;
    dut_->ref_32k = 0;
    dut_->eval();
    for (int edge = 0; edge < 3; ++edge) clock_edge();
    dut_->rst_n = 0;
    dut_->eval();
    check(dut_->div_en == 1 && dut_->settle == 1 && dut_->cal_done == 0 && dut_->cal_error == 0 && dut_->wake_out == 0,
          "reset does not raise div_en and settle at once with cal_done, cal_error and wake_out low");
    for (int edge = 0; edge < 4; ++edge) clock_edge();

    // The release lands between two lo_div8 edges; time 0 is the release.
    dut_->rst_n = 1;
    dut_->eval();

    int64_t next_edge = clock_start_;
    int rises = 0;  // synchronised reference rises that the logic has acted on
    int edges = 0, settle_edge = -1, done_edge = -1;
    bool settle_seen_high = true;
    int64_t last_period = 0;
    int periods = -1;  // reference periods from release to the end of the last trial

    while (true) {
        // One lo_div8 edge at the code that the logic drives now
        settle_inputs(next_edge);
        Snapshot before = snapshot();
        bool rise = ((before.ref_sync & 6u) == 2u);
        bool searching = before.state >= SEARCH_FIRST && before.state <= SEARCH_LAST;
        int period_index = rises - 1;

        clock_edge();
        ++edges;
        if (rise) ++rises;
        Snapshot after = snapshot();

        if (searching && rise) {
            std::printf("trial %d %u %u %u %lld\n", period_index, before.coarse, before.fine, before.counter,
                        static_cast<long long>(last_period));
            if (after.state > SEARCH_LAST) periods = rises - 1;
        }
        if (before.settle == 1 && after.settle == 0) settle_edge = edges;
        if (after.state <= SEARCH_LAST && after.settle == 0) settle_seen_high = false;
        check_wake();

        if (!after.div_en) {
            done_edge = edges;
            break;
        }
        if (rises > MAX_PERIODS + 1) {
            check(false, "the calibration has not ended after " + std::to_string(MAX_PERIODS) + " reference periods");
            return;
        }

        // DCO: the period of the code now driven, read low while the bias settles
        int code = static_cast<int>(after.coarse) * 32 + static_cast<int>(after.fine);
        auto found = curve_.periods.find(code);
        if (found == curve_.periods.end()) {
            check(false, "the logic asked for code (" + std::to_string(after.coarse) + ", " +
                             std::to_string(after.fine) + "), which the tuning curve lacks");
            return;
        }
        last_period = (rises - 1 < curve_.settled_from) ? found->second.first : found->second.second;
        next_edge += last_period;
    }

    // END OF CALIBRATION
    Snapshot final_state = snapshot();
    check(settle_seen_high, "settle fell before the search ended");
    check(!(final_state.cal_done && final_state.cal_error), "cal_done and cal_error are both high");
    if (final_state.cal_done) {
        check(settle_edge > 0 && done_edge - settle_edge == CAL_CYCLES,
              "div_en fell " + std::to_string(done_edge - settle_edge) + " lo_div8 cycles after settle, not " +
                  std::to_string(CAL_CYCLES));
    } else {
        check(final_state.cal_error && final_state.settle, "a miss ends without cal_error, or with settle low");
    }

    std::printf("result %u %u %u %u %u %d\n", final_state.cal_done, final_state.cal_error, final_state.coarse,
                final_state.fine, final_state.restarted, periods);

    // EXTRA EDGES AFTER THE CLOCK HAS STOPPED
    bool still = true;
    for (int edge = 0; edge < EXTRA_EDGES; ++edge) {
        next_edge += REF_PERIOD_FS / 5;
        settle_inputs(next_edge);
        clock_edge();
        check_wake();
        still = still && (snapshot() == final_state);
    }
    check(still, "extra clock edges after div_en fell changed the logic's state");
    check(wake_gated_, "wake_out was not wake gated by cal_done at some edge");
    std::printf("checks_harness = %d\n", checks);
}

// Lines of the input, times in whole femtoseconds:
//   curve NAME SETTLED_FROM          reference periods before SETTLED_FROM run at the early lo_div8 period
//   code COARSE FINE EARLY_FS LATE_FS
//   phase REF_FS CLOCK_FS           first reference rise and first lo_div8 edge after the reset release
//   end
bool read_curves(std::istream& in, std::vector<Curve>& curves) {
    std::string line;
    Curve* open = nullptr;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string key;
        if (!(words >> key)) continue;
        if (key == "curve") {
            curves.emplace_back();
            open = &curves.back();
            if (!(words >> open->name >> open->settled_from)) return false;
        } else if (key == "code" && open) {
            int coarse, fine;
            int64_t early, late;
            if (!(words >> coarse >> fine >> early >> late) || early <= 0 || late <= 0) return false;
            open->periods[coarse * 32 + fine] = {early, late};
        } else if (key == "phase" && open) {
            int64_t ref, clock;
            if (!(words >> ref >> clock) || ref < 0 || clock <= 0) return false;
            open->phases.emplace_back(ref, clock);
        } else if (key == "end" && open) {
            open = nullptr;
        } else {
            return false;
        }
    }
    return open == nullptr && !curves.empty();
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    std::vector<Curve> curves;
    if (!read_curves(std::cin, curves)) {
        std::fprintf(stderr, "harness: unreadable curve input\n");
        return 2;
    }
    for (const Curve& curve : curves) {
        if (curve.phases.empty()) {
            std::fprintf(stderr, "harness: curve %s has no phase\n", curve.name.c_str());
            return 2;
        }
        for (const auto& [ref, clock] : curve.phases) {
            std::printf("run %s %lld %lld\n", curve.name.c_str(), static_cast<long long>(ref),
                        static_cast<long long>(clock));
            Run run(curve, ref, clock);
            run.simulate();
            std::printf("end\n");
        }
    }
    return 0;
}
