// Self-checking Verilator testbench of the SAR offset searches around a model of the I and Q channels

#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <string>

#include "Vsar_cal_cosim.h"
#include "verilated.h"

namespace {

constexpr int kCodes = 128;
constexpr int kMidScale = 0x40;
constexpr int kAllOnes = 0x7f;
constexpr int kDecisions = 7;
constexpr double kLsb = 1.0e-3;

// channel model
// The TIA output is offset + lsb * (code - 64), and the comparator answers
// high when it lies above the comparator's own threshold (the output is too
// high).
struct Channel {
  double offset;
  double comparator_offset;

  double output(int code) const { return offset + kLsb * (code - 64); }
  bool too_high(int code) const { return output(code) > comparator_offset; }
};

struct Channels {
  Channel i;
  Channel q;
};

// I and Q with opposite offsets about their own comparators
// The answers then add up to 1111111, so the two searches take opposite
// decisions throughout and a search that reads the wrong comparator shows.
Channels opposed(double offset, double comparator_offset_i, double comparator_offset_q) {
  return {{offset + comparator_offset_i, comparator_offset_i}, {-offset + comparator_offset_q, comparator_offset_q}};
}

Channels swapped(const Channels& channels) { return {channels.q, channels.i}; }

// ideal answer by the threshold rule
// Codes 0 to n-1 are not too high, and the search settles on the last of
// them, or on 0000000 when even code 0 is too high.
int ideal_code(const Channel& channel) {
  int below = 0;
  for (int code = 0; code < kCodes; ++code) {
    if (!channel.too_high(code)) ++below;
  }
  return below > 0 ? below - 1 : 0;
}

// code expected after some decisions: the decided upper bits of the answer, then the bit under trial
int code_after(int ideal, int decisions) {
  if (decisions >= kDecisions) return ideal;
  int trial = 1 << (kDecisions - 1 - decisions);
  int decided = ideal & ~((trial << 1) - 1) & kAllOnes;
  return decided | trial;
}

std::string bits(int code) {
  std::string text;
  for (int bit = kDecisions - 1; bit >= 0; --bit) text += (code >> bit & 1) ? '1' : '0';
  return text;
}

class Bench {
 public:
  explicit Bench(uint32_t seed) : context_(new VerilatedContext), random_(seed) {
    // Registers start from random values, so that a reset that misses one shows.
    context_->randReset(2);
    context_->randSeed(static_cast<int>(seed));
    dut_.reset(new Vsar_cal_cosim{context_.get()});
  }

  ~Bench() { dut_->final(); }

  int failures() const { return failures_; }
  int checks() const { return checks_; }

  void check(bool ok, const std::string& what, const std::string& expected) {
    ++checks_;
    if (ok) return;
    ++failures_;
    if (failures_ <= kReported) {
      std::printf("FAIL %s (%s): di %s dq %s done %d, expected %s\n", what.c_str(), case_name_,
                  bits(code_i()).c_str(), bits(code_q()).c_str(), done(), expected.c_str());
    }
  }

  void check_codes(const std::string& what, int expected_i, int expected_q) {
    check(code_i() == expected_i, what + ", di", "di " + bits(expected_i));
    check(code_q() == expected_q, what + ", dq", "dq " + bits(expected_q));
  }

  void check_done(const char* what, bool expected) {
    check(done() == expected, what, expected ? "done 1" : "done 0");
  }

  void check_reset(const char* what) {
    check(code_i() == kMidScale && code_q() == kMidScale && !done(), what, "di 1000000 dq 1000000 done 0");
  }

  void name(const char* case_name) { case_name_ = case_name; }

  bool done() const { return dut_->outputs >> 14 & 1; }
  int code_i() const { return dut_->outputs >> 7 & kAllOnes; }
  int code_q() const { return dut_->outputs & kAllOnes; }

  // The channel holds the logic's clock high while done is high. A reset that
  // clears done with clk low lets that clock fall, so the clock input is
  // worked out again until done stops moving.
  void drive() {
    bool clock;
    do {
      clock = clk_ || (gated_ && done());
      dut_->inputs = (clock ? 8 : 0) | (rst_n_ ? 4 : 0) | (cmpi_ ? 2 : 0) | (cmpq_ ? 1 : 0);
      dut_->eval();
    } while (clock != (clk_ || (gated_ && done())));
  }

  void set_clock(bool level) { clk_ = level; drive(); }
  void set_reset(bool asserted) { rst_n_ = !asserted; drive(); }
  void set_gating(bool gated) { gated_ = gated; drive(); }
  void set_comparators(bool cmpi, bool cmpq) { cmpi_ = cmpi; cmpq_ = cmpq; drive(); }
  bool coin() { return random_() & 1; }

  // one clock period: the comparators decide in the low phase, the logic takes them on the rising edge
  void period(const Channels* channels) {
    set_clock(false);
    if (channels) {
      set_comparators(channels->i.too_high(code_i()), channels->q.too_high(code_q()));
    } else {
      set_comparators(coin(), coin());
    }
    set_clock(true);
  }

  void held_period(bool cmpi, bool cmpq) {
    set_clock(false);
    set_comparators(cmpi, cmpq);
    set_clock(true);
  }

  // reset asserted in the low phase, held over some periods, released in a low phase
  void reset_for(int periods) {
    set_clock(false);
    set_reset(true);
    check_reset("codes at reset");
    for (int i = 0; i < periods; ++i) {
      period(nullptr);
      check_reset("codes with reset held");
    }
    set_clock(false);
    set_reset(false);
    check_reset("codes after reset release");
  }

  // a whole search from reset release, checked after every decision
  void search(const Channels& channels) {
    int ideal_i = ideal_code(channels.i);
    int ideal_q = ideal_code(channels.q);
    for (int decisions = 1; decisions <= kDecisions; ++decisions) {
      period(&channels);
      check_codes("codes after a decision", code_after(ideal_i, decisions), code_after(ideal_q, decisions));
      check_done(decisions < kDecisions ? "done before the seventh decision" : "done after seven decisions",
                 decisions == kDecisions);
    }
    for (int i = 0; i < 3; ++i) {
      period(nullptr);
      check_codes("codes held after done", ideal_i, ideal_q);
      check_done("done held", true);
    }
  }

 private:
  static constexpr int kReported = 20;

  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vsar_cal_cosim> dut_;
  std::mt19937 random_;
  bool clk_ = false;
  bool rst_n_ = true;
  bool cmpi_ = false;
  bool cmpq_ = false;
  bool gated_ = true;
  int failures_ = 0;
  int checks_ = 0;
  const char* case_name_ = "";
};

}  // namespace

int main() {
  int failures = 0;
  int checks = 0;
  int cases = 0;

  // power-up with reset asserted before any clock, over several random starts
  for (uint32_t seed = 1; seed <= 8; ++seed) {
    Bench bench(seed);
    bench.name("power-up");
    bench.set_reset(true);
    bench.check_reset("codes with reset asserted before any clock");
    failures += bench.failures();
    checks += bench.checks();
  }

  Bench bench(11);
  bench.set_reset(true);

  // reset held for many clocks, comparators random
  bench.name("long reset");
  bench.reset_for(500);

  // bit order with the comparators held
  bench.name("cmpi held low, cmpq held high");
  bench.reset_for(2);
  for (int decisions = 1; decisions <= kDecisions; ++decisions) bench.held_period(false, true);
  bench.check_codes("all ones on I and all zeros on Q", 0b1111111, 0b0000000);
  bench.check_done("done with the comparators held", true);

  bench.name("cmpi held high, cmpq held low");
  bench.reset_for(2);
  for (int decisions = 1; decisions <= kDecisions; ++decisions) bench.held_period(true, false);
  bench.check_codes("all zeros on I and all ones on Q", 0b0000000, 0b1111111);
  bench.check_done("done with the comparators held", true);

  // every code, beyond both ends, and either side of every threshold
  // An offset of lsb * (63.5 - k) puts the ideal answer at code k. The
  // threshold between codes c - 1 and c lies at an offset of lsb * (64 - c).
  // Each pair of channels runs twice, the second time with I and Q swapped.
  const double comparator_offsets[] = {0.0, 0.3 * kLsb, -0.45 * kLsb};
  const int kComparatorOffsets = 3;
  const double nudge = 1e-3 * kLsb;
  for (int n = 0; n < kComparatorOffsets; ++n) {
    double comparator_offset_i = comparator_offsets[n];
    double comparator_offset_q = comparator_offsets[(n + 1) % kComparatorOffsets];

    for (int k = -3; k < kCodes + 3; ++k) {
      Channels channels = opposed(kLsb * (63.5 - k), comparator_offset_i, comparator_offset_q);
      int answer = k < 0 ? 0 : k >= kCodes ? kCodes - 1 : k;
      bench.name("offset sweep");
      bench.check(ideal_code(channels.i) == answer, "model's ideal answer on I " + bits(ideal_code(channels.i)),
                  "code " + bits(answer));
      bench.check(ideal_code(channels.q) == kAllOnes - answer,
                  "model's ideal answer on Q " + bits(ideal_code(channels.q)), "code " + bits(kAllOnes - answer));
      for (const Channels& order : {channels, swapped(channels)}) {
        bench.reset_for(1);
        bench.search(order);
        ++cases;
      }
    }

    for (int c = 0; c <= kCodes; ++c) {
      for (double side : {-nudge, nudge}) {
        Channels channels = opposed(kLsb * (64 - c) + side, comparator_offset_i, comparator_offset_q);
        bench.name("threshold");
        for (const Channels& order : {channels, swapped(channels)}) {
          bench.reset_for(1);
          bench.search(order);
          ++cases;
        }
      }
    }
  }

  // The logic holds its codes after done by itself too, which shows only
  // with the clock left running.
  bench.name("clock not gated");
  bench.set_gating(false);
  for (int target : {0x15, 0x6a}) {
    bench.reset_for(1);
    bench.search(opposed(kLsb * (63.5 - target), 0.0, 0.0));
    ++cases;
  }
  bench.set_gating(true);

  // reset in mid-search, in either clock phase, then a fresh search
  // The targets come in mirror pairs, so both orders of every pair are run.
  const int targets[] = {0, 1, 0x2a, 0x55, 0x40, 0x3f, 126, 127};
  for (int target : targets) {
    Channels channels = opposed(kLsb * (63.5 - target), 0.0, 0.0);
    for (int stop = 1; stop <= kDecisions + 1; ++stop) {
      for (bool high_phase : {false, true}) {
        bench.name("reset in mid-search");
        bench.reset_for(1);
        for (int decisions = 0; decisions < stop; ++decisions) bench.period(&channels);
        bench.set_clock(high_phase);
        bench.set_reset(true);
        bench.check_reset("codes as soon as reset is asserted");
        bench.period(nullptr);
        bench.check_reset("codes with reset held after mid-search");
        bench.set_clock(false);
        bench.set_reset(false);
        bench.search(channels);
        ++cases;
      }
    }
  }

  // reset after done, with the logic's clock stopped, in either phase of clk
  // The search after the restart has I and Q swapped, so codes left over
  // from the first search show.
  for (int target : targets) {
    Channels channels = opposed(kLsb * (63.5 - target), 0.3 * kLsb, -0.45 * kLsb);
    for (bool high_phase : {false, true}) {
      for (int held : {0, 3}) {
        bench.name("reset after done");
        bench.reset_for(1);
        bench.search(channels);
        bench.set_clock(high_phase);
        bench.set_reset(true);
        bench.check_reset("codes as soon as reset is asserted after done");
        for (int i = 0; i < held; ++i) {
          bench.period(nullptr);
          bench.check_reset("codes with reset held after done");
        }
        bench.set_clock(false);
        bench.set_reset(false);
        bench.check_reset("codes after release");
        bench.search(swapped(channels));
        ++cases;
      }
    }
  }

  failures += bench.failures();
  checks += bench.checks();
  std::printf("cases = %d\n", cases);
  std::printf("checks = %d\n", checks);
  std::printf("failures = %d\n", failures);
  return 0;
}
