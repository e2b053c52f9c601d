// Self-checking Verilator testbench of the SAR offset search around a model of the channel's offset, DAC and comparator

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
// The TIA output is offset + lsb * (code - 64), and cmp is high when it lies
// above the comparator's own threshold (the output is too high).
struct Channel {
  double offset;
  double comparator_offset;

  double output(int code) const { return offset + kLsb * (code - 64); }
  bool too_high(int code) const { return output(code) > comparator_offset; }
};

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
      std::printf("FAIL %s (%s): code %s done %d, expected %s\n", what.c_str(), case_name_, bits(code()).c_str(),
                  done(), expected.c_str());
    }
  }

  void check_code(const char* what, int expected) { check(code() == expected, what, "code " + bits(expected)); }

  void check_done(const char* what, bool expected) {
    check(done() == expected, what, expected ? "done 1" : "done 0");
  }

  void check_reset(const char* what) { check(code() == kMidScale && !done(), what, "code 1000000 done 0"); }

  void name(const char* case_name) { case_name_ = case_name; }

  int code() const { return dut_->outputs & kAllOnes; }
  bool done() const { return dut_->outputs >> 7 & 1; }

  void drive() {
    dut_->inputs = (clk_ ? 4 : 0) | (rst_n_ ? 2 : 0) | (cmp_ ? 1 : 0);
    dut_->eval();
  }

  void set_clock(bool level) { clk_ = level; drive(); }
  void set_reset(bool asserted) { rst_n_ = !asserted; drive(); }
  void set_cmp(bool level) { cmp_ = level; drive(); }
  bool coin() { return random_() & 1; }

  // one clock period: the comparator decides in the low phase, the logic takes it on the rising edge
  void period(const Channel* channel) {
    set_clock(false);
    set_cmp(channel ? channel->too_high(code()) : coin());
    set_clock(true);
  }

  void held_period(bool cmp) {
    set_clock(false);
    set_cmp(cmp);
    set_clock(true);
  }

  // reset asserted in the low phase, held over some periods, released in a low phase
  void reset_for(int periods) {
    set_clock(false);
    set_reset(true);
    check_reset("code at reset");
    for (int i = 0; i < periods; ++i) {
      period(nullptr);
      check_reset("code with reset held");
    }
    set_clock(false);
    set_reset(false);
    check_reset("code after reset release");
  }

  // a whole search from reset release, checked after every decision
  void search(const Channel& channel, int ideal) {
    for (int decisions = 1; decisions <= kDecisions; ++decisions) {
      period(&channel);
      check_code("code after a decision", code_after(ideal, decisions));
      check_done(decisions < kDecisions ? "done before the seventh decision" : "done after seven decisions",
                 decisions == kDecisions);
    }
    for (int i = 0; i < 3; ++i) {
      period(nullptr);
      check_code("code held after done", ideal);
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
  bool cmp_ = false;
  int failures_ = 0;
  int checks_ = 0;
  const char* case_name_ = "";
};

}  // namespace

int main() {
  int failures = 0;
  int checks = 0;

  // power-up with reset asserted before any clock, over several random starts
  for (uint32_t seed = 1; seed <= 8; ++seed) {
    Bench bench(seed);
    bench.name("power-up");
    bench.set_reset(true);
    bench.check_reset("code with reset asserted before any clock");
    failures += bench.failures();
    checks += bench.checks();
  }

  Bench bench(11);
  bench.set_reset(true);

  // reset held for many clocks, cmp random
  bench.name("long reset");
  bench.reset_for(500);

  // bit order with cmp held
  bench.name("cmp held low");
  bench.reset_for(2);
  for (int decisions = 1; decisions <= kDecisions; ++decisions) bench.held_period(false);
  bench.check_code("all ones with cmp held low", 0b1111111);
  bench.check_done("done with cmp held low", true);

  bench.name("cmp held high");
  bench.reset_for(2);
  for (int decisions = 1; decisions <= kDecisions; ++decisions) bench.held_period(true);
  bench.check_code("all zeros with cmp held high", 0b0000000);
  bench.check_done("done with cmp held high", true);

  // every code, beyond both ends, and either side of every threshold
  // An offset of lsb * (63.5 - k) puts the ideal answer at code k. The
  // threshold between codes c - 1 and c lies at an offset of lsb * (64 - c).
  const double comparator_offsets[] = {0.0, 0.3 * kLsb, -0.45 * kLsb};
  const double nudge = 1e-3 * kLsb;
  int cases = 0;
  for (double comparator_offset : comparator_offsets) {
    for (int k = -3; k < kCodes + 3; ++k) {
      Channel channel{kLsb * (63.5 - k) + comparator_offset, comparator_offset};
      int ideal = ideal_code(channel);
      bench.name("offset sweep");
      int clamped = k < 0 ? 0 : k >= kCodes ? kCodes - 1 : k;
      bench.check(ideal == clamped, "model's ideal answer " + bits(ideal), "code " + bits(clamped));
      bench.reset_for(1);
      bench.search(channel, ideal);
      ++cases;
    }
    for (int c = 0; c <= kCodes; ++c) {
      for (double side : {-nudge, nudge}) {
        Channel channel{kLsb * (64 - c) + comparator_offset + side, comparator_offset};
        int ideal = ideal_code(channel);
        bench.name("threshold");
        bench.reset_for(1);
        bench.search(channel, ideal);
        ++cases;
      }
    }
  }

  // reset in mid-search, in either clock phase, then a fresh search
  const int targets[] = {0, 1, 0x2a, 0x55, 0x40, 0x3f, 126, 127};
  for (int target : targets) {
    Channel channel{kLsb * (63.5 - target), 0.0};
    int ideal = ideal_code(channel);
    for (int stop = 1; stop <= kDecisions + 1; ++stop) {
      for (bool high_phase : {false, true}) {
        bench.name("reset in mid-search");
        bench.reset_for(1);
        for (int decisions = 0; decisions < stop; ++decisions) bench.period(&channel);
        bench.set_clock(high_phase);
        bench.set_reset(true);
        bench.check_reset("code as soon as reset is asserted");
        bench.period(nullptr);
        bench.check_reset("code with reset held after mid-search");
        bench.set_clock(false);
        bench.set_reset(false);
        bench.search(channel, ideal);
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
