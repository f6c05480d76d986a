#include <algorithm>
#include <cstdio>
#include <map>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vsar_control.h"
#include "Vsar_control___024root.h"
#include "verilated.h"

namespace {

// TIME BASE
// One tick is 0.1 us, so clk at 100 kHz has 100 ticks. Rising edge n falls on tick 100 n + 50.
constexpr int PERIOD = 100;
constexpr int RISE = 50;
constexpr int HIGH = 25;           // inside the high half after an edge
constexpr int LOW = 75;            // inside the low half, after the latch has fired
constexpr int DECISION = 1;        // latch decision 0.1 us after the fire
constexpr int LATE_DECISION = 20;  // the 2 us late comparator
constexpr int SETTLE_CYCLES = 10;
constexpr int RESET_CODE = 32;
constexpr int WAIT_STATE = 0;

int edge_tick(int edge) { return PERIOD * edge + RISE; }

// AMPLIFIER AND LATCH
// The offset before trim is V(+in) - V(-in) of the closed loop at code 100000 with the half unit
// parked, in quarter steps. With the inputs shorted the output moves by one step for each code,
// upwards as the code rises, and half a step down while the half unit is steered.
bool above_mid(int offset_q, int code, bool half) {
  return 4 * (code - RESET_CODE) - 2 * half - offset_q > 0;
}

struct Outputs {
  int code;
  bool half, loop, sel, cc, rst1, latch_en, mid_en, cal_done;

  bool operator==(const Outputs& other) const {
    return code == other.code && half == other.half && loop == other.loop && sel == other.sel &&
           cc == other.cc && rst1 == other.rst1 && latch_en == other.latch_en &&
           mid_en == other.mid_en && cal_done == other.cal_done;
  }
};

std::string text(const Outputs& out) {
  char line[160];
  std::snprintf(line, sizeof line,
                "code %2d half %d loop %d sel %d cc %d rst1 %d latch_en %d mid_en %d cal_done %d",
                out.code, out.half, out.loop, out.sel, out.cc, out.rst1, out.latch_en, out.mid_en,
                out.cal_done);
  return line;
}

const Outputs RESET_OUTPUTS = {RESET_CODE, false, true, false, true, false, false, false, false};

Outputs read(const Vsar_control& dut) {
  return {dut.code, bool(dut.half), bool(dut.loop), bool(dut.sel), bool(dut.cc), bool(dut.rst1),
          bool(dut.latch_en), bool(dut.mid_en), bool(dut.cal_done)};
}

// REFERENCE MODEL
// Steps the sequence table once a rising edge and runs the search on its own comparator calls.
class Reference {
 public:
  explicit Reference(int offset_q) : offset_q_(offset_q) {}

  void reset() {
    known_ = true;
    phase_ = Phase::wait;
    synchronizer_[0] = synchronizer_[1] = false;
    count_ = 0;
    out_ = RESET_OUTPUTS;
  }

  // An unused state code takes effect at once but changes no output before the next edge.
  void load_unused_state() {
    if (known_) phase_ = Phase::unused;
  }

  void edge(bool core_ok) {
    if (!known_) return;
    const bool synced = synchronizer_[1];
    synchronizer_[1] = synchronizer_[0];
    synchronizer_[0] = core_ok;

    switch (phase_) {
      case Phase::wait:
        count_ = synced ? count_ + 1 : 0;
        if (count_ == SETTLE_CYCLES) {
          phase_ = Phase::open;
          out_.loop = out_.cc = false;
          out_.sel = out_.mid_en = out_.rst1 = true;
        }
        break;

      case Phase::open:
        phase_ = Phase::search;
        bit_ = 5;
        second_ = false;
        out_.half = true;
        break;

      case Phase::search:
        if (!second_) {
          out_.rst1 = false;
          out_.latch_en = true;
          decision_ = above_mid(offset_q_, out_.code, out_.half);
          second_ = true;
          break;
        }
        if (decision_) out_.code &= ~(1 << bit_);
        out_.latch_en = false;
        out_.rst1 = true;
        second_ = false;
        if (--bit_ >= 0) {
          out_.code |= 1 << bit_;
        } else {
          phase_ = Phase::close1;
          out_.half = false;
          out_.cc = true;
        }
        break;

      case Phase::close1:
        phase_ = Phase::close2;
        out_.loop = true;
        out_.sel = false;
        out_.rst1 = false;
        out_.mid_en = false;
        break;

      case Phase::close2:
        phase_ = Phase::done;
        out_.cal_done = true;
        break;

      case Phase::done:
        break;

      case Phase::unused:
        phase_ = Phase::wait;
        count_ = 0;
        out_ = RESET_OUTPUTS;
        break;
    }
  }

  bool known() const { return known_; }
  bool done() const { return known_ && phase_ == Phase::done; }
  const Outputs& outputs() const { return out_; }

 private:
  enum class Phase { wait, open, search, close1, close2, done, unused };

  int offset_q_;
  bool known_ = false;
  Phase phase_ = Phase::wait;
  bool synchronizer_[2] = {false, false};
  int count_ = 0;
  int bit_ = 5;
  bool second_ = false;
  bool decision_ = false;
  Outputs out_ = RESET_OUTPUTS;
};

// CASES
struct Event {
  int tick;
  bool rst_n;  // otherwise core_ok
  bool value;
};

struct Case {
  std::string name;
  int offset_q = 0;
  int delay = DECISION;
  int seed = 0;  // 0 leaves every flop at zero
  bool dec_start = false;
  bool rst_n_start = true;
  std::vector<Event> events;
  int unused_tick = -1;  // tick at which an unused state code is loaded
  int unused_state = 0;
};

// The nearest code to the offset, saturated at the ends of the range.
int nearest_code(int offset_q) {
  const int shifted = 4 * RESET_CODE + offset_q + 2;
  const int code = shifted >= 0 ? shifted / 4 : -((3 - shifted) / 4);
  return code < 0 ? 0 : (code > 63 ? 63 : code);
}

bool in_range(int offset_q) { return offset_q >= -130 && offset_q <= 126; }

// rst_n pulsed low after power-up, core_ok high soon after its release
Case calibration(const std::string& name, int offset_q) {
  Case c;
  c.name = name;
  c.offset_q = offset_q;
  c.events = {{25, true, false}, {edge_tick(1) + HIGH, true, true}, {edge_tick(2) + HIGH, false, true}};
  return c;
}

class Bench {
 public:
  int failures = 0;
  int cases = 0;
  int random_starts = 0;

  void run(const Case& c) {
    ++cases;
    case_ = c.name;
    failed_.clear();

    auto context = std::make_unique<VerilatedContext>();
    context->randReset(c.seed ? 2 : 0);
    if (c.seed) context->randSeed(c.seed);
    auto dut = std::make_unique<Vsar_control>(context.get());
    Reference reference(c.offset_q);

    std::multimap<int, Event> schedule;
    for (const Event& event : c.events) schedule.insert({event.tick, event});
    int last_event = 0;
    for (const Event& event : c.events) last_event = std::max(last_event, event.tick);
    last_event = std::max(last_event, c.unused_tick);

    bool rst_n = c.rst_n_start, core_ok = false, dec = c.dec_start;
    int dec_tick = -1;
    bool dec_next = false;
    int fires = 0;
    int done_tick = -1;
    bool recovering = false;
    const int limit = last_event + 60 * PERIOD;

    for (int tick = 0; tick < limit; ++tick) {
      // Inputs
      const bool was_rst_n = rst_n;
      auto range = schedule.equal_range(tick);
      for (auto it = range.first; it != range.second; ++it) {
        (it->second.rst_n ? rst_n : core_ok) = it->second.value;
      }
      if (tick == dec_tick) dec = dec_next;
      const int phase = tick % PERIOD;
      const bool clk = phase >= RISE;

      // Reference
      if (was_rst_n && !rst_n) reference.reset();
      if (phase == RISE) {
        if (!rst_n)
          reference.reset();
        else
          reference.edge(core_ok);
      }

      dut->clk = clk;
      dut->rst_n = rst_n;
      dut->core_ok = core_ok;
      dut->dec = dec;
      if (tick == c.unused_tick) {
        dut->rootp->sar_control__DOT__state = c.unused_state;
        reference.load_unused_state();
        recovering = true;
      }
      dut->eval();
      const Outputs out = read(*dut);
      const int state = dut->rootp->sar_control__DOT__state;

      // Unused state
      // Fires counted before the recovery edge belong to the abandoned calibration.
      if (tick == c.unused_tick)
        check(state == c.unused_state, "unused state loaded", tick, "state " + std::to_string(state));
      if (recovering && phase == RISE && tick > c.unused_tick) {
        recovering = false;
        fires = 0;
        check(state == WAIT_STATE, "unused state returns to WAIT", tick, "state " + std::to_string(state));
      }

      if (tick == 0 && c.seed && !(out == RESET_OUTPUTS)) ++random_starts;

      // Latch
      // The latch clock is clk low with latch_en, so it fires on the falling edge. Its SR latch
      // keeps the previous decision until the new one arrives.
      if (phase == 0 && tick > 0 && out.latch_en) {
        ++fires;
        dec_next = above_mid(c.offset_q, out.code, out.half);
        dec_tick = tick + c.delay;
        if (reference.known())
          check(!out.rst1 && out.half && out.sel && !out.loop && !out.cc && out.mid_en,
                "analog state at the latch fire", tick, text(out));
      }
      if (was_rst_n && !rst_n) fires = 0;

      if (reference.known())
        check(out == reference.outputs(), "outputs against the reference", tick,
              text(out) + " expected " + text(reference.outputs()));

      if (tick > last_event && reference.done()) {
        if (done_tick < 0) done_tick = tick;
        if (tick >= done_tick + 3 * PERIOD) break;
      }
    }

    // Results
    const Outputs out = read(*dut);
    check(done_tick >= 0 && out.cal_done, "calibration completes", limit, text(out));
    check(fires == 6, "six latch fires", limit, std::to_string(fires) + " fires");
    check(out.code == nearest_code(c.offset_q), "nearest code", limit,
          "code " + std::to_string(out.code) + " expected " + std::to_string(nearest_code(c.offset_q)));
    if (in_range(c.offset_q)) {
      const int residual_q = 4 * (out.code - RESET_CODE) - c.offset_q;
      check(residual_q >= -2 && residual_q <= 2, "residual within half a step", limit,
            "residual " + std::to_string(residual_q / 4.0) + " steps");
    }
    dut->final();
  }

  void fail_group(const std::string& name, const std::string& why) {
    ++failures;
    std::fprintf(stderr, "FAIL %s: %s\n", name.c_str(), why.c_str());
  }

 private:
  std::string case_;
  std::map<std::string, bool> failed_;

  // A check counts once a case, at its first miss.
  void check(bool passed, const std::string& what, int tick, const std::string& detail) {
    if (passed || failed_[what]) return;
    failed_[what] = true;
    ++failures;
    if (failures <= 40)
      std::fprintf(stderr, "FAIL %s: %s at %.1f us: %s\n", case_.c_str(), what.c_str(), tick / 10.0,
                   detail.c_str());
  }
};

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  Bench bench;
  std::mt19937 draw(20261226);
  std::vector<Case> cases;

  // EVERY CODE
  for (int code = 0; code < 64; ++code)
    cases.push_back(calibration("code " + std::to_string(code), 4 * (code - RESET_CODE)));

  // QUARTER-STEP SWEEP
  // From half a step below code 0 to half a step above code 63, and two steps beyond each end.
  for (int offset_q = -130; offset_q <= 126; ++offset_q)
    cases.push_back(calibration("offset " + std::to_string(offset_q / 4.0), offset_q));
  for (int offset_q : {-136, -132, 128, 132})
    cases.push_back(calibration("offset " + std::to_string(offset_q / 4.0), offset_q));

  // LATE COMPARATOR
  for (int code = 0; code < 64; ++code) {
    Case c = calibration("late comparator, code " + std::to_string(code), 4 * (code - RESET_CODE) + 1);
    c.delay = LATE_DECISION;
    c.dec_start = code % 2;
    cases.push_back(c);
  }

  // UNKNOWN START STATE
  // Odd seeds hold rst_n low from power-up, even seeds run unreset for three cycles first.
  std::uniform_int_distribution<int> offsets(-128, 124);
  const size_t first_random = cases.size();
  for (int seed = 1; seed <= 16; ++seed) {
    Case c;
    c.name = "unknown start, seed " + std::to_string(seed);
    c.offset_q = offsets(draw);
    c.seed = seed;
    c.delay = LATE_DECISION;
    c.dec_start = draw() & 1;
    if (seed % 2) {
      c.rst_n_start = false;
      c.events = {{edge_tick(1) + HIGH, true, true}, {edge_tick(2) + LOW, false, true}};
    } else {
      c.events = {{25, false, true}, {edge_tick(3) + LOW, true, false}, {edge_tick(4) + HIGH, true, true}};
    }
    cases.push_back(c);
  }
  const size_t random_cases = cases.size() - first_random;

  // CORE_OK DROPS
  // core_ok first rises before edge 3. It drops after edge 'after' for 'length' cycles, so the
  // wait must count ten edges again from the second rise.
  for (int after = 3; after <= 14; ++after) {
    for (int length : {1, 3}) {
      Case c = calibration("core_ok low for " + std::to_string(length) + " after edge " + std::to_string(after),
                           offsets(draw));
      c.events.push_back({edge_tick(after) + HIGH, false, false});
      c.events.push_back({edge_tick(after + length) + HIGH, false, true});
      cases.push_back(c);
    }
  }
  {
    Case c = calibration("core_ok glitch between edges", offsets(draw));
    c.events.push_back({edge_tick(8) + 10, false, false});
    c.events.push_back({edge_tick(8) + 40, false, true});
    cases.push_back(c);
  }
  {
    Case c = calibration("core_ok low during the search", offsets(draw));
    c.events.push_back({edge_tick(18) + HIGH, false, false});
    c.events.push_back({edge_tick(22) + HIGH, false, true});
    cases.push_back(c);
  }

  // RESET IN EVERY STATE
  // With core_ok before edge 3 the loop opens on edge 14 and cal_done rises on edge 29. rst_n is
  // asserted after every edge from 2 to 32, in the high and in the low half of clk, for one and a
  // half cycles.
  for (int edge = 2; edge <= 32; ++edge) {
    for (int when : {HIGH, LOW}) {
      Case c = calibration("rst_n after edge " + std::to_string(edge) + (when == HIGH ? ", clk high" : ", clk low"),
                           offsets(draw));
      c.delay = LATE_DECISION;
      c.events.push_back({edge_tick(edge) + when, true, false});
      c.events.push_back({edge_tick(edge) + when + 3 * PERIOD / 2, true, true});
      cases.push_back(c);
    }
  }

  // UNUSED STATE CODES
  // Codes 6 and 7 are loaded into the state register after every edge from 2 to 32, in the high
  // and in the low half of clk. The next edge must return to WAIT with the reset values, and a
  // whole calibration must follow.
  for (int edge = 2; edge <= 32; ++edge) {
    for (int when : {HIGH, LOW}) {
      for (int state : {6, 7}) {
        Case c = calibration("state " + std::to_string(state) + " after edge " + std::to_string(edge) +
                                 (when == HIGH ? ", clk high" : ", clk low"),
                             offsets(draw));
        c.delay = LATE_DECISION;
        c.unused_tick = edge_tick(edge) + when;
        c.unused_state = state;
        cases.push_back(c);
      }
    }
  }

  for (const Case& c : cases) bench.run(c);
  if (bench.random_starts == 0)
    bench.fail_group("unknown start", "no seeded case started away from the reset values");

  std::fprintf(stderr, "%d of %zu seeded cases started away from the reset values\n", bench.random_starts,
               random_cases);
  std::printf("failures = %d\n", bench.failures);
  std::printf("cases = %d\n", bench.cases);
  return 0;
}
