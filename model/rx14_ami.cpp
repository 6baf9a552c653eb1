// ---------------------------------------------------------------------------
// rx14_ami.cpp  RX14 receiver model with compression and DFE
// ---------------------------------------------------------------------------

#include "rx14_ami.h"

#include <algorithm>
#include <array>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <complex>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <dlfcn.h>
#include <sys/stat.h>

namespace {

constexpr int    TAP_CODES   = 64;
constexpr int    THR_CODES   = 256;
constexpr int    BOOSTS      = 8;
constexpr int    TRIM_CODES  = 128;
constexpr int    TRIM_ZERO   = 64;
constexpr int    WORD_BITS   = 8;
constexpr int    UI_SAMPLES  = 64;
constexpr int    KICKS       = 32;       // kickback table, UI/16 a step over 2 UI
constexpr double KICK_LEAD   = 0.125;    // the table starts UI/8 before the sampling instant
constexpr int    PRBS_PERIOD = 127;
constexpr double PI          = 3.14159265358979323846;

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------------------
// Static curves
// ---------------------------------------------------------------------------

struct Curve {
    std::vector<double> x, y, slopes;

    void finish()
    {
        slopes.resize(x.size() - 1);
        for (size_t j = 0; j + 1 < x.size(); ++j)
            slopes[j] = (y[j + 1] - y[j]) / (x[j + 1] - x[j]);
    }

    size_t segment(double v) const
    {
        size_t above = std::upper_bound(x.begin(), x.end(), v) - x.begin();
        return above == 0 ? 0 : std::min(above - 1, x.size() - 2);
    }

    double slope(size_t j) const { return slopes[j]; }

    // Outside the table the end segment continues. The search starts from
    // the last segment used, because a waveform moves little in one step
    // and a binary search costs more in mispredicted branches.
    double operator()(double v) const
    {
        size_t j = std::min(hint, x.size() - 2);
        while (j > 0 && v < x[j])
            --j;
        while (j + 2 < x.size() && v >= x[j + 1])
            ++j;
        hint = j;
        return y[j] + slope(j) * (v - x[j]);
    }

    mutable size_t hint = 0;

    double slope_at_zero() const
    {
        size_t j = segment(0.0);
        if (x[j] == 0.0 && j > 0)
            return 0.5 * (slope(j - 1) + slope(j));
        return slope(j);
    }
};

// The compression-removed variant keeps only the slope at zero
struct Static {
    Curve curve;
    bool linear = false;
    double slope = 1.0;

    void set(const Curve &c, bool make_linear)
    {
        curve = c;
        linear = make_linear;
        slope = c.slope_at_zero();
    }

    double operator()(double v) const { return linear ? slope * v : curve(v); }

    // Small-signal gain at v against the gain at zero, 1 when linear
    double compression_at(double v) const
    {
        return linear || slope == 0.0 ? 1.0 : curve.slope(curve.segment(v)) / slope;
    }
};

// ---------------------------------------------------------------------------
// Parameter file
// ---------------------------------------------------------------------------

struct Ctle {
    double G, wz, wp1, wp2, tau;
    Curve compression;
};

struct GainStage {
    double G, A, Af0, Af1, w0, w00, tau;
    Curve compression;
    double fc;
};

struct Summer {
    double w_sum, tau_s;
    Curve compression;
    std::array<double, TAP_CODES> tap_v;
};

struct Params {
    std::string corner;
    uint32_t checksum = 0;                // FNV-1a of the file's bytes
    double ui;
    std::array<Ctle, BOOSTS> ctle;
    GainStage gain;
    Summer sum;
    std::array<double, THR_CODES> thr_trip_v;
    std::array<double, TRIM_CODES> trim_v;    // index = trim code + 64
    double clock_delay, aperture, decision_delay;

    // Slicer kickback on the summer output over one clock period for a
    // positive input, from UI/8 before the sampling instant: a data slicer
    // on each summer, and the error slicer on the even one
    std::array<double, KICKS> kick_even, kick_error, kick_odd;
};

struct Entry {
    int line;
    std::vector<std::string> words;
};

class ParamReader {
  public:
    explicit ParamReader(const std::string &path) : path_(path)
    {
        struct stat status;
        if (stat(path.c_str(), &status) != 0)
            throw ModelError(path + ": cannot open the parameter file (" + std::strerror(errno) + ")");
        if (!S_ISREG(status.st_mode))
            throw ModelError(path + ": cannot read the parameter file (not a regular file)");
        std::ifstream file(path, std::ios::binary);
        if (!file)
            throw ModelError(path + ": cannot open the parameter file (" + std::strerror(errno) + ")");
        std::ostringstream whole;
        whole << file.rdbuf();
        if (file.bad())
            throw ModelError(path + ": cannot read the parameter file");
        const std::string content = whole.str();
        checksum_ = 2166136261u;
        for (unsigned char c : content)
            checksum_ = (checksum_ ^ c) * 16777619u;

        std::istringstream lines(content);
        std::string text;
        int line = 0;
        while (std::getline(lines, text)) {
            ++line;
            text = text.substr(0, text.find('#'));
            if (text.find_first_not_of(" \t\r") == std::string::npos)
                continue;
            size_t equal = text.find('=');
            if (equal == std::string::npos)
                throw ModelError(where(line) + ": no '=' in the line");
            std::string key = trim(text.substr(0, equal));
            std::istringstream rest(text.substr(equal + 1));
            Entry entry{line, {}};
            for (std::string word; rest >> word;)
                entry.words.push_back(word);
            if (key.empty() || key.find_first_of(" \t") != std::string::npos)
                throw ModelError(where(line) + ": malformed key '" + key + "'");
            if (entry.words.empty())
                throw ModelError(where(line) + ": " + key + " has no value");
            if (entries_.count(key))
                throw ModelError(where(line) + ": " + key + " repeats line "
                                 + std::to_string(entries_[key].line));
            entries_[key] = entry;
        }
    }

    const Entry &entry(const std::string &key)
    {
        auto found = entries_.find(key);
        if (found == entries_.end())
            throw ModelError(path_ + ": missing key " + key);
        used_.push_back(key);
        return found->second;
    }

    std::string word(const std::string &key)
    {
        const Entry &e = entry(key);
        if (e.words.size() != 1)
            throw ModelError(where(e.line) + ": " + key + " takes one word, got "
                             + std::to_string(e.words.size()));
        return e.words[0];
    }

    std::vector<double> numbers(const std::string &key, size_t count, size_t at_least = 0)
    {
        const Entry &e = entry(key);
        if (count && e.words.size() != count)
            throw ModelError(where(e.line) + ": " + key + " takes " + std::to_string(count)
                             + " values, got " + std::to_string(e.words.size()));
        if (!count && e.words.size() < at_least)
            throw ModelError(where(e.line) + ": " + key + " takes at least "
                             + std::to_string(at_least) + " values, got "
                             + std::to_string(e.words.size()));
        std::vector<double> values;
        for (const std::string &w : e.words) {
            char *end = nullptr;
            errno = 0;
            double v = std::strtod(w.c_str(), &end);
            if (end == w.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(v))
                throw ModelError(where(e.line) + ": " + key + ": '" + w + "' is not a number");
            values.push_back(v);
        }
        return values;
    }

    double number(const std::string &key) { return numbers(key, 1)[0]; }

    void require(bool ok, const std::string &key, const std::string &what)
    {
        if (!ok)
            throw ModelError(where(entries_[key].line) + ": " + key + ": " + what);
    }

    Curve curve(const std::string &in_key, const std::string &out_key)
    {
        Curve c;
        c.x = numbers(in_key, 0, 5);
        c.y = numbers(out_key, c.x.size());
        for (size_t j = 1; j < c.x.size(); ++j)
            require(c.x[j] > c.x[j - 1], in_key, "input is not strictly increasing");
        c.finish();
        return c;
    }

    template <size_t N> std::array<double, N> table(const std::string &key)
    {
        std::vector<double> v = numbers(key, N);
        std::array<double, N> out;
        std::copy(v.begin(), v.end(), out.begin());
        return out;
    }

    uint32_t checksum() const { return checksum_; }

    void check_unknown()
    {
        for (const auto &kv : entries_)
            if (std::find(used_.begin(), used_.end(), kv.first) == used_.end())
                throw ModelError(where(kv.second.line) + ": unknown key " + kv.first);
    }

  private:
    static std::string trim(const std::string &s)
    {
        size_t first = s.find_first_not_of(" \t\r");
        size_t last = s.find_last_not_of(" \t\r");
        return first == std::string::npos ? "" : s.substr(first, last - first + 1);
    }

    std::string where(int line) const { return path_ + " line " + std::to_string(line); }

    std::string path_;
    uint32_t checksum_ = 0;
    std::map<std::string, Entry> entries_;
    std::vector<std::string> used_;
};

Params read_params(const std::string &path)
{
    ParamReader r(path);
    Params p;

    r.require(r.word("format") == "rx14-model-1", "format", "expected rx14-model-1");
    p.corner = r.word("corner");
    p.checksum = r.checksum();
    p.ui = r.number("ui_s");
    r.require(p.ui > 0, "ui_s", "must be positive");

    // CTLE, one line a boost code
    for (int k = 0; k < BOOSTS; ++k) {
        std::string code = "_k" + std::to_string(k);
        std::vector<double> v = r.numbers("ctle" + code, 5);
        Ctle &c = p.ctle[k];
        c.G = v[0], c.wz = v[1], c.wp1 = v[2], c.wp2 = v[3], c.tau = v[4];
        r.require(c.wz > 0 && c.wp1 > 0 && c.wp2 > 0, "ctle" + code, "wz, wp1 and wp2 must be positive");
        c.compression = r.curve("ctle_comp_in" + code, "ctle_comp_out" + code);
    }

    // Gain stage and offset loop
    std::vector<double> g = r.numbers("gain", 7);
    GainStage &gs = p.gain;
    gs.G = g[0], gs.A = g[1], gs.Af0 = g[2], gs.Af1 = g[3], gs.w0 = g[4], gs.w00 = g[5], gs.tau = g[6];
    r.require(gs.w0 > 0 && gs.w00 > 0, "gain", "w0 and w00 must be positive");
    gs.compression = r.curve("gain_comp_in", "gain_comp_out");
    gs.fc = r.number("dcoc_corner_hz");
    r.require(gs.fc > 0, "dcoc_corner_hz", "must be positive");

    // Summer, DAC and slicers
    std::vector<double> s = r.numbers("sum", 2);
    p.sum.w_sum = s[0], p.sum.tau_s = s[1];
    r.require(p.sum.w_sum > 0, "sum", "w_sum must be positive");
    p.sum.compression = r.curve("sum_comp_in", "sum_comp_out");
    p.sum.tap_v = r.table<TAP_CODES>("sum_tap_v");
    p.thr_trip_v = r.table<THR_CODES>("thr_trip_v");
    p.trim_v = r.table<TRIM_CODES>("trim_v");
    p.kick_even = r.table<KICKS>("kick_even_v");
    p.kick_error = r.table<KICKS>("kick_error_v");
    p.kick_odd = r.table<KICKS>("kick_odd_v");

    // Clock path
    p.clock_delay = r.number("clock_delay_s");
    p.aperture = r.number("aperture_s");
    p.decision_delay = r.number("decision_delay_s");
    r.require(p.decision_delay > 0 && p.decision_delay < p.ui, "decision_delay_s",
              "must lie between 0 and one UI");

    // Paths must stay causal, though one block's fitted tau may be negative
    for (int k = 0; k < BOOSTS; ++k)
        r.require(p.ctle[k].tau + gs.tau + p.sum.tau_s >= 0, "ctle_k" + std::to_string(k),
                  "tau with the gain and summer taus gives a negative delay");
    r.require(p.decision_delay + p.sum.tau_s > 0, "sum",
              "tau_s with decision_delay_s gives a negative tap delay");

    r.check_unknown();
    return p;
}

// ---------------------------------------------------------------------------
// Rational transfer functions and their discrete form
// ---------------------------------------------------------------------------
// Polynomials are held in s' = s/K with K = 2/dt, the bilinear variable, so
// a fourth-order denominator keeps its coefficients near unity.

using Poly = std::vector<double>;

Poly operator*(const Poly &a, const Poly &b)
{
    Poly c(a.size() + b.size() - 1, 0.0);
    for (size_t i = 0; i < a.size(); ++i)
        for (size_t j = 0; j < b.size(); ++j)
            c[i + j] += a[i] * b[j];
    return c;
}

Poly operator+(const Poly &a, const Poly &b)
{
    Poly c(std::max(a.size(), b.size()), 0.0);
    for (size_t i = 0; i < a.size(); ++i) c[i] += a[i];
    for (size_t i = 0; i < b.size(); ++i) c[i] += b[i];
    return c;
}

Poly operator*(double k, const Poly &a)
{
    Poly c(a);
    for (double &v : c) v *= k;
    return c;
}

struct Rational {
    Poly num, den;
    double K;

    std::complex<double> at(double frequency) const
    {
        std::complex<double> s(0.0, 2 * PI * frequency / K), n = 0.0, d = 0.0, power = 1.0;
        for (size_t i = 0; i < std::max(num.size(), den.size()); ++i) {
            if (i < num.size()) n += num[i] * power;
            if (i < den.size()) d += den[i] * power;
            power *= s;
        }
        return n / d;
    }
};

// 1 + s/w
Poly one_plus(double w, double K) { return {1.0, K / w}; }

// s' = (1 - z^-1) / (1 + z^-1), then both sides times (1 + z^-1)^order
class Iir {
  public:
    Iir() = default;

    explicit Iir(const Rational &h)
    {
        size_t order = std::max(h.num.size(), h.den.size()) - 1;
        b_ = z_poly(h.num, order);
        a_ = z_poly(h.den, order);
        double a0 = a_[0];
        for (double &v : b_) v /= a0;
        for (double &v : a_) v /= a0;
        state_.assign(order, 0.0);
    }

    // Coefficients change with the code, the state is kept
    void retune(const Rational &h)
    {
        std::vector<double> state = state_;
        *this = Iir(h);
        if (state.size() == state_.size())
            state_ = state;
    }

    double operator()(double x)
    {
        size_t n = state_.size();
        if (n == 0)
            return b_[0] * x;
        double y = b_[0] * x + state_[0];
        for (size_t i = 0; i + 1 < n; ++i)
            state_[i] = b_[i + 1] * x - a_[i + 1] * y + state_[i + 1];
        state_[n - 1] = b_[n] * x - a_[n] * y;
        return y;
    }

  private:
    static std::vector<double> z_poly(const Poly &p, size_t order)
    {
        std::vector<double> out(order + 1, 0.0);
        for (size_t k = 0; k < p.size(); ++k) {
            Poly term = {p[k]};
            for (size_t i = 0; i < k; ++i) term = term * Poly{1.0, -1.0};
            for (size_t i = k; i < order; ++i) term = term * Poly{1.0, 1.0};
            for (size_t i = 0; i <= order; ++i) out[i] += term[i];
        }
        return out;
    }

    std::vector<double> b_, a_, state_;
};

// exp(-s tau) by linear interpolation between samples
class Delay {
  public:
    Delay() = default;

    Delay(double longest, double dt) : dt_(dt)
    {
        ring_.assign(static_cast<size_t>(std::floor(longest / dt)) + 2, 0.0);
    }

    // The history is kept, so a code change moves only the tap of the line
    void set(double tau)
    {
        double samples = tau / dt_;
        whole_ = static_cast<size_t>(std::floor(samples));
        fraction_ = samples - whole_;
        if (whole_ + 2 > ring_.size())
            throw ModelError("delay longer than its line");
    }

    double operator()(double x)
    {
        size_t size = ring_.size();
        if (++head_ == size)
            head_ = 0;
        ring_[head_] = x;
        size_t newer = head_ >= whole_ ? head_ - whole_ : head_ + size - whole_;
        size_t older = newer == 0 ? size - 1 : newer - 1;
        return (1.0 - fraction_) * ring_[newer] + fraction_ * ring_[older];
    }

  private:
    size_t whole_ = 0, head_ = 0;
    double fraction_ = 0.0, dt_ = 1.0;
    std::vector<double> ring_ = {0.0, 0.0};
};

// ---------------------------------------------------------------------------
// Blocks
// ---------------------------------------------------------------------------

// H_k(s) = G_k (1 + s/wz_k) / ((1 + s/wp1_k)(1 + s/wp2_k))
Rational ctle(const Ctle &c, double K)
{
    return {c.G * one_plus(c.wz, K), one_plus(c.wp1, K) * one_plus(c.wp2, K), K};
}

// H(s) = -G A^3 / (p0 p^3 + A^2 (Af1 p0 + Af0 p))
Rational gain_stage(const GainStage &g, double K)
{
    Poly p0 = one_plus(g.w00, K);
    Poly p = one_plus(g.w0, K);
    double A2 = g.A * g.A;
    Poly den = p0 * p * p * p + A2 * (g.Af1 * p0 + g.Af0 * p);
    return {{-g.G * A2 * g.A}, den, K};
}

// s / (s + 2 pi fc)
Rational offset_loop(const GainStage &g, double K)
{
    double wc = 2 * PI * g.fc;
    return {{0.0, K / wc}, one_plus(wc, K), K};
}

// 1 / (1 + s/w_sum)
Rational summer_pole(const Summer &s, double K)
{
    return {{1.0}, one_plus(s.w_sum, K), K};
}

// The blocks ahead of the sum are time invariant, so their exp(-s tau)
// commute and are applied as one delay at the summer input. The tap term
// sees tau_s from the decision on. A fitted tau of one block may then be
// negative as long as each path stays causal.
double data_delay(const Params &p, int boost)
{
    return p.ctle[boost].tau + p.gain.tau + p.sum.tau_s;
}

double tap_delay(const Params &p)
{
    return p.decision_delay + p.sum.tau_s;
}

// ---------------------------------------------------------------------------
// Codes and slicer settings
// ---------------------------------------------------------------------------

struct Codes {
    int boost = 4, tap = 0, thr = 128;
    int trim_even = 0, trim_odd = 0, trim_error = 0;
    bool cal = false;
    double phase = 0.0;
    bool linear = false;
};

void check_codes(const Codes &c)
{
    auto in = [](int v, int lo, int hi, const char *name) {
        if (v < lo || v > hi)
            throw ModelError(std::string(name) + " code " + std::to_string(v) + " is outside "
                             + std::to_string(lo) + " to " + std::to_string(hi));
    };
    in(c.boost, 0, BOOSTS - 1, "boost");
    in(c.tap, 0, TAP_CODES - 1, "tap");
    in(c.thr, 0, THR_CODES - 1, "thr");
    in(c.trim_even, -TRIM_ZERO, TRIM_ZERO - 1, "trim_even");
    in(c.trim_odd, -TRIM_ZERO, TRIM_ZERO - 1, "trim_odd");
    in(c.trim_error, -TRIM_ZERO, TRIM_ZERO - 1, "trim_error");
    if (!std::isfinite(c.phase) || c.phase < 0)
        throw ModelError("sampling phase must be zero or positive");
}

struct Analog {
    double offset_even = 0.0, offset_odd = 0.0, offset_error = 0.0;
    double noise = 0.0;                   // at the summer output, V rms
};

// splitmix64 seeding xoshiro256**, Gaussian by Box-Muller
class Noise {
  public:
    explicit Noise(uint64_t seed = 1)
    {
        for (uint64_t &word : s_) {
            seed += 0x9E3779B97F4A7C15ull;
            uint64_t z = seed;
            z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
            z = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
            word = z ^ (z >> 31);
        }
    }

    double uniform()
    {
        uint64_t result = rotl(s_[1] * 5, 7) * 9;
        uint64_t t = s_[1] << 17;
        s_[2] ^= s_[0], s_[3] ^= s_[1], s_[1] ^= s_[2], s_[0] ^= s_[3];
        s_[2] ^= t;
        s_[3] = rotl(s_[3], 45);
        return ((result >> 11) + 0.5) * 0x1.0p-53;
    }

    double gaussian()
    {
        if (spare_ready_) {
            spare_ready_ = false;
            return spare_;
        }
        double radius = std::sqrt(-2.0 * std::log(uniform()));
        double angle = 2 * PI * uniform();
        spare_ = radius * std::sin(angle);
        spare_ready_ = true;
        return radius * std::cos(angle);
    }

  private:
    static uint64_t rotl(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }

    std::array<uint64_t, 4> s_;
    double spare_ = 0.0;
    bool spare_ready_ = false;
};

// ---------------------------------------------------------------------------
// Receiver: front end, two summers, half-rate DFE and slicers
// ---------------------------------------------------------------------------

struct Decision {
    long n;
    double time;
    int d;                                // +1 or -1
    int err;                              // 0 or 1 on even instants, -1 on odd
};

struct Sample {
    double sum_even, sum_odd, slicer_in;
    bool decided;
    Decision decision;
};

// The SR latch output that drives one summer's tap pair. A new decision
// is applied as a ramp of one time step centred on its switching time, so
// the tap timing is not rounded to the sample grid.
struct TapDrive {
    int held = -1;
    std::deque<std::pair<double, int>> pending;

    double at(double t, double dt)
    {
        while (!pending.empty() && t >= pending.front().first + 0.5 * dt) {
            held = pending.front().second;
            pending.pop_front();
        }
        if (pending.empty())
            return held;
        double share = std::clamp((t - pending.front().first) / dt + 0.5, 0.0, 1.0);
        return held + (pending.front().second - held) * share;
    }
};

class Receiver {
  public:
    Receiver(const Params &p, double dt, double ui, const Codes &codes, bool dfe = true)
        : p_(p), dt_(dt), ui_(ui), K_(2.0 / dt), dfe_(dfe)
    {
        if (!(dt > 0) || dt > ui / 4)
            throw ModelError("time step must be positive and at most UI/4");
        check_codes(codes);
        codes_ = codes;

        const Ctle &c = p.ctle[codes.boost];
        ctle_filter_ = Iir(ctle(c, K_));
        ctle_curve_.set(c.compression, codes.linear);

        gain_filter_ = Iir(gain_stage(p.gain, K_));
        offset_loop_ = Iir(offset_loop(p.gain, K_));
        gain_curve_.set(p.gain.compression, codes.linear);

        sum_curve_.set(p.sum.compression, codes.linear);
        for (int slice = 0; slice < 2; ++slice)
            sum_pole_[slice] = Iir(summer_pole(p.sum, K_));

        double longest = 0.0;
        for (int k = 0; k < BOOSTS; ++k)
            longest = std::max(longest, data_delay(p, k));
        delay_ = Delay(longest, dt);
        delay_.set(data_delay(p, codes.boost));
        squeeze_delay_ = Delay(longest, dt);
        squeeze_delay_.set(data_delay(p, codes.boost));
        next_n_ = 0;
        previous_.fill(0.0);
    }

    void set_codes(const Codes &codes)
    {
        check_codes(codes);
        if (codes.boost != codes_.boost) {
            const Ctle &c = p_.ctle[codes.boost];
            ctle_filter_.retune(ctle(c, K_));
            ctle_curve_.set(c.compression, codes.linear);
            delay_.set(data_delay(p_, codes.boost));
            squeeze_delay_.set(data_delay(p_, codes.boost));
        }
        if (codes.phase != codes_.phase)
            next_n_ = static_cast<long>(std::ceil((time() - codes.phase) / ui_ - 1e-9));
        codes_ = codes;
    }

    void set_analog(const Analog &analog) { analog_ = analog; }
    void set_noise_seed(uint64_t seed) { noise_ = Noise(seed); }

    // Pads to gain-stage output, then the path delay. The small-signal gain
    // of the CTLE and gain-stage curves at the present level goes through
    // the same delay, so the noise can be compressed with the signal.
    double front_end(double pad)
    {
        double linear_ctle = ctle_filter_(pad);
        double v = ctle_curve_(linear_ctle);
        double squeeze = ctle_curve_.compression_at(linear_ctle);
        if (codes_.cal) {
            v = 0.0;
            squeeze = 1.0;
        }
        double into_gain = offset_loop_(gain_filter_(v));
        squeeze *= gain_curve_.compression_at(into_gain);
        squeeze_ = squeeze_delay_(squeeze);
        return delay_(gain_curve_(into_gain));
    }

    // One summer: f_sum(in) - t_code d, then w_sum
    double summer(int slice, double in, double drive)
    {
        double level = sum_curve_(in) - p_.sum.tap_v[codes_.tap] * drive;
        return sum_pole_[slice](level);
    }

    // Noise at the slicers, referred from the pads through the chain's
    // small-signal gain at the present level, so a limited level carries
    // little of it, as it does on the transistors.
    double noise_scale(double in) const { return squeeze_ * sum_curve_.compression_at(in); }

    // Instant n of the half-rate clock, even n on CK0. The phase is the
    // effective sampling instant, the CKP crossing plus clock_delay_s.
    double clock_path(long n) const { return codes_.phase + n * ui_; }

    Sample step(double pad)
    {
        double t = time();
        double u = front_end(pad);
        double drive_even = dfe_ ? tap_drive_[0].at(t, dt_) : 0.0;
        double drive_odd = dfe_ ? tap_drive_[1].at(t, dt_) : 0.0;

        // The slicers decide on the summer level without their own kickback,
        // because the trip points are measured with it, and the kickback
        // shows only in the summer waveforms.
        Sample out{};
        start_kicks(t);
        std::array<double, 2> v = {summer(0, u, drive_even), summer(1, u, drive_odd)};
        scale_ = noise_scale(u);
        std::array<double, 2> seen = {v[0] + kickback(0, t), v[1] + kickback(1, t)};
        out.sum_even = seen[0];
        out.sum_odd = seen[1];
        double instant = clock_path(next_n_);
        long nearest = instant - t < 0.5 * ui_ ? next_n_ : next_n_ - 1;
        out.slicer_in = seen[parity(nearest)];

        if (instant <= t + 1e-6 * dt_) {
            int slice = parity(next_n_);
            double share = k_ == 0 ? 1.0 : 1.0 - (t - instant) / dt_;
            double sampled = previous_[slice] + (v[slice] - previous_[slice]) * share;
            out.decided = true;
            out.decision = slicers(next_n_, instant, slice, sampled);
            ++next_n_;
        }
        previous_ = v;
        ++k_;
        return out;
    }

    double time() const { return k_ * dt_; }
    const Codes &codes() const { return codes_; }

  private:
    static int parity(long n) { return static_cast<int>(((n % 2) + 2) % 2); }

    double noise() { return analog_.noise > 0 ? analog_.noise * scale_ * noise_.gaussian() : 0.0; }

    Decision slicers(long n, double instant, int slice, double v)
    {
        int trim = slice == 0 ? codes_.trim_even : codes_.trim_odd;
        double offset = slice == 0 ? analog_.offset_even : analog_.offset_odd;
        int d = v + offset + p_.trim_v[trim + TRIM_ZERO] + noise() > 0 ? 1 : -1;

        int err = -1;
        if (slice == 0) {
            double trip = v + analog_.offset_error + p_.trim_v[codes_.trim_error + TRIM_ZERO] + noise();
            err = trip > p_.thr_trip_v[codes_.thr] ? 1 : 0;
        }

        // Even decision drives the odd summer's tap pair and the reverse
        tap_drive_[1 - slice].pending.emplace_back(instant + tap_delay(p_), d);
        return {n, instant, d, err};
    }

    // A slicer's kickback starts with its clock edge, a little before the
    // sampling instant, and takes the sign of its input then, which is the
    // sign of the decision it is about to make.
    void start_kicks(double t)
    {
        for (long n = next_n_; n < next_n_ + 2; ++n) {
            int slice = parity(n);
            double start = clock_path(n) - KICK_LEAD * ui_;
            if (t >= start && kicked_[slice].n != n) {
                double v = previous_[slice];
                int e = v > p_.thr_trip_v[codes_.thr] ? 1 : -1;
                kicked_[slice] = {n, start, v > 0 ? 1 : -1, e};
            }
        }
    }

    // The slicers' kickback on their summer over one clock period
    double kickback(int slice, double t) const
    {
        const Kick &k = kicked_[slice];
        if (k.d == 0)
            return 0.0;
        double steps = (t - k.time) / (ui_ / 16.0);
        if (steps < 0.0 || steps >= KICKS - 1)
            return 0.0;
        int i = static_cast<int>(steps);
        double share = steps - i;
        auto at = [&](const std::array<double, KICKS> &table) {
            return table[i] + (table[i + 1] - table[i]) * share;
        };
        if (slice == 1)
            return k.d * at(p_.kick_odd);
        return k.d * at(p_.kick_even) + k.e * at(p_.kick_error);
    }

    const Params &p_;
    double dt_, ui_, K_;
    bool dfe_;
    Codes codes_;
    Analog analog_;
    Noise noise_;

    Iir ctle_filter_, gain_filter_, offset_loop_;
    Delay delay_, squeeze_delay_;
    double squeeze_ = 1.0, scale_ = 1.0;
    Static ctle_curve_, gain_curve_, sum_curve_;
    std::array<Iir, 2> sum_pole_;
    std::array<TapDrive, 2> tap_drive_;
    std::array<double, 2> previous_;

    struct Kick {
        long n = -1;                      // instant whose clock edge started it
        double time = 0.0;
        int d = 0;                        // sign of the input, 0 before the first
        int e = 0;                        // error slicer's side as +1 or -1
    };
    std::array<Kick, 2> kicked_;

    long k_ = 0;
    long next_n_ = 0;
};

// Small-signal gain of the chain from the pads to the summer output
double chain_gain(const Params &p, int boost, double frequency)
{
    double K = 1.0;
    std::complex<double> h = ctle(p.ctle[boost], K).at(frequency)
                           * gain_stage(p.gain, K).at(frequency)
                           * offset_loop(p.gain, K).at(frequency)
                           * summer_pole(p.sum, K).at(frequency);
    double slopes = p.ctle[boost].compression.slope_at_zero() * p.gain.compression.slope_at_zero()
                  * p.sum.compression.slope_at_zero();
    return std::abs(h) * std::fabs(slopes);
}

// ---------------------------------------------------------------------------
// Messages
// ---------------------------------------------------------------------------

thread_local std::string last_error;

void put_message(char *message, long size, const std::string &text)
{
    last_error = text;
    if (message && size > 0) {
        std::strncpy(message, text.c_str(), size - 1);
        message[size - 1] = '\0';
    }
}

template <typename Body> int guarded(char *message, long size, Body body)
{
    try {
        body();
        put_message(message, size, "");
        return 0;
    } catch (const std::exception &error) {
        put_message(message, size, error.what());
        return 1;
    }
}

// ---------------------------------------------------------------------------
// AMI parameter string
// ---------------------------------------------------------------------------
// Leaves of the tree are read by name wherever they sit, because tools nest
// Model_Specific parameters differently. Reserved names are skipped.

std::map<std::string, std::string> ami_leaves(const std::string &text)
{
    std::map<std::string, std::string> leaves;
    std::vector<std::string> tokens;
    for (size_t i = 0; i < text.size();) {
        char c = text[i];
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '(' || c == ')') {
            tokens.emplace_back(1, c);
            ++i;
        } else if (c == '"') {
            size_t close = text.find('"', i + 1);
            if (close == std::string::npos)
                throw ModelError("AMI parameters: unterminated string");
            tokens.push_back(text.substr(i, close - i + 1));
            i = close + 1;
        } else {
            size_t end = text.find_first_of(" \t\r\n()", i);
            end = end == std::string::npos ? text.size() : end;
            tokens.push_back(text.substr(i, end - i));
            i = end;
        }
    }

    int depth = 0;
    for (size_t i = 0; i < tokens.size(); ++i) {
        if (tokens[i] == "(") {
            ++depth;
            if (i + 3 < tokens.size() && tokens[i + 1] != "(" && tokens[i + 1] != ")"
                && tokens[i + 2] != "(" && tokens[i + 2] != ")" && tokens[i + 3] == ")") {
                std::string value = tokens[i + 2];
                if (value.size() >= 2 && value.front() == '"')
                    value = value.substr(1, value.size() - 2);
                leaves[tokens[i + 1]] = value;
            }
        } else if (tokens[i] == ")") {
            if (--depth < 0)
                throw ModelError("AMI parameters: unbalanced parentheses");
        }
    }
    if (depth != 0)
        throw ModelError("AMI parameters: unbalanced parentheses");
    return leaves;
}

int ami_integer(const std::map<std::string, std::string> &leaves, const char *key, int fallback)
{
    auto found = leaves.find(key);
    if (found == leaves.end())
        return fallback;
    char *end = nullptr;
    long v = std::strtol(found->second.c_str(), &end, 10);
    if (end == found->second.c_str() || *end != '\0')
        throw ModelError(std::string("AMI parameter ") + key + ": '" + found->second + "' is not an integer");
    return static_cast<int>(v);
}

double ami_float(const std::map<std::string, std::string> &leaves, const char *key, double fallback)
{
    auto found = leaves.find(key);
    if (found == leaves.end())
        return fallback;
    char *end = nullptr;
    double v = std::strtod(found->second.c_str(), &end);
    if (end == found->second.c_str() || *end != '\0' || !std::isfinite(v))
        throw ModelError(std::string("AMI parameter ") + key + ": '" + found->second + "' is not a number");
    return v;
}

bool ami_boolean(const std::map<std::string, std::string> &leaves, const char *key, bool fallback)
{
    auto found = leaves.find(key);
    if (found == leaves.end())
        return fallback;
    const std::string &v = found->second;
    if (v == "True" || v == "true" || v == "1")
        return true;
    if (v == "False" || v == "false" || v == "0")
        return false;
    throw ModelError(std::string("AMI parameter ") + key + ": '" + v + "' is not a Boolean");
}

// ---------------------------------------------------------------------------
// Parameter file beside the library
// ---------------------------------------------------------------------------
// A simulator loads the library from the model's folder but runs in a folder
// of its own, so a relative param_file is looked up beside the library. The
// folder is taken when the library is loaded, before a tool can change its
// working folder under a library opened by a relative path.

std::string folder_of_library()
{
    Dl_info info;
    if (dladdr(reinterpret_cast<void *>(&folder_of_library), &info) == 0 || !info.dli_fname)
        return "";
    char *full = realpath(info.dli_fname, nullptr);
    if (!full)
        return "";
    std::string path = full;
    std::free(full);
    return path.substr(0, path.find_last_of('/'));
}

const std::string LIBRARY_FOLDER = folder_of_library();

std::string beside_library(const std::string &name)
{
    if (!name.empty() && name.front() == '/')
        return name;
    if (LIBRARY_FOLDER.empty())
        throw ModelError("the folder of the model library is unknown, so " + name + " cannot be found");
    return LIBRARY_FOLDER + "/" + name;
}

std::string hex32(uint32_t value)
{
    char text[9];
    std::snprintf(text, sizeof text, "%08x", static_cast<unsigned>(value));
    return text;
}

struct AmiModel {
    Params params;
    Codes codes;
    double ui = 0.0;
    std::unique_ptr<Receiver> receiver;
    std::string message, params_out;
    bool ready = false;
};

// ---------------------------------------------------------------------------
// Word entry state
// ---------------------------------------------------------------------------

std::vector<std::pair<double, double>> read_pulse(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError(path + ": cannot open the pulse file");
    std::vector<std::pair<double, double>> rows;
    std::string text;
    int line = 0;
    while (std::getline(file, text)) {
        ++line;
        text = text.substr(0, text.find('#'));
        std::istringstream in(text);
        std::vector<std::string> words;
        for (std::string w; in >> w;) words.push_back(w);
        if (words.empty())
            continue;
        if (words.size() != 2)
            throw ModelError(path + " line " + std::to_string(line) + ": expected time and volts");
        double v[2];
        for (int i = 0; i < 2; ++i) {
            char *end = nullptr;
            v[i] = std::strtod(words[i].c_str(), &end);
            if (end == words[i].c_str() || *end != '\0' || !std::isfinite(v[i]))
                throw ModelError(path + " line " + std::to_string(line) + ": '" + words[i]
                                 + "' is not a number");
        }
        rows.emplace_back(v[0], v[1]);
    }
    if (rows.size() < 3)
        throw ModelError(path + ": a pulse needs at least three rows");
    double dt = rows[1].first - rows[0].first;
    if (!(dt > 0) || std::fabs(rows[0].first) > 1e-3 * dt)
        throw ModelError(path + ": time must start at 0 and increase");
    for (size_t i = 1; i < rows.size(); ++i)
        if (std::fabs(rows[i].first - rows[i - 1].first - dt) > 1e-3 * dt)
            throw ModelError(path + ": time step is not uniform at row " + std::to_string(i + 1));
    return rows;
}

struct WordModel {
    Params params;
    std::vector<double> pattern;          // one PRBS7 period at the pads, UI/64 a sample
    size_t position = 0;
    Codes codes;
    Analog analog;
    double noise_in = 0.0;
    std::unique_ptr<Receiver> receiver;
    std::deque<Decision> decisions;
};

// One PRBS7 period (x^7 + x^6 + 1, seed 0x7F) through the pulse, periodic
std::vector<double> prbs7_pads(const std::vector<std::pair<double, double>> &pulse, double ui)
{
    double dt = ui / UI_SAMPLES;
    double step = pulse[1].first - pulse[0].first;
    size_t length = static_cast<size_t>(std::floor(pulse.back().first / dt)) + 1;
    std::vector<double> p(length);
    for (size_t j = 0; j < length; ++j) {
        double position = j * dt / step;
        size_t i = std::min(static_cast<size_t>(position), pulse.size() - 2);
        double share = position - i;
        p[j] = pulse[i].second + (pulse[i + 1].second - pulse[i].second) * share;
    }

    std::vector<double> wave(PRBS_PERIOD * UI_SAMPLES, 0.0);
    unsigned state = 0x7F;
    for (int k = 0; k < PRBS_PERIOD; ++k) {
        int a = ((state >> 6) & 1) ? 1 : -1;
        unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | feedback) & 0x7F;
        for (size_t j = 0; j < length; ++j)
            wave[(k * UI_SAMPLES + j) % wave.size()] += a * p[j];
    }
    return wave;
}

}  // namespace

// ---------------------------------------------------------------------------
// IBIS-AMI entries
// ---------------------------------------------------------------------------

extern "C" long AMI_Init(double *impulse_matrix, long row_size, long aggressors,
                         double sample_interval, double bit_time, char *AMI_parameters_in,
                         char **AMI_parameters_out, void **AMI_memory_handle, char **msg)
{
    AmiModel *model = new AmiModel;
    *AMI_memory_handle = model;
    model->params_out = "(rx14)";
    *AMI_parameters_out = &model->params_out[0];
    try {
        auto leaves = ami_leaves(AMI_parameters_in ? AMI_parameters_in : "");
        auto name = leaves.find("param_file");
        if (name == leaves.end())
            throw ModelError("AMI parameters: param_file is missing");
        const std::string path = beside_library(name->second);
        model->params = read_params(path);
        Codes &c = model->codes;
        c.boost = ami_integer(leaves, "boost", c.boost);
        c.tap = ami_integer(leaves, "tap", c.tap);
        c.thr = ami_integer(leaves, "thr", c.thr);
        c.trim_even = ami_integer(leaves, "trim_even", c.trim_even);
        c.trim_odd = ami_integer(leaves, "trim_odd", c.trim_odd);
        c.trim_error = ami_integer(leaves, "trim_error", c.trim_error);
        c.phase = ami_float(leaves, "phase_ps", 0.0) * 1e-12;
        c.linear = !ami_boolean(leaves, "compression", true);
        check_codes(c);

        // Impulse rows through the linear part, no DFE
        Codes linear = c;
        linear.linear = true;
        for (long row = 0; row <= aggressors; ++row) {
            Receiver chain(model->params, sample_interval, bit_time, linear, false);
            double *h = impulse_matrix + row * row_size;
            for (long i = 0; i < row_size; ++i)
                h[i] = chain.step(h[i]).sum_even;
        }

        model->ui = bit_time;
        model->receiver.reset(new Receiver(model->params, sample_interval, bit_time, c));
        model->ready = true;
        std::ostringstream text;
        text << "rx14: corner " << model->params.corner << " from " << path << ", boost " << c.boost
             << ", tap " << c.tap << ", thr " << c.thr << ", compression "
             << (c.linear ? "removed" : "kept");
        model->message = text.str();

        // The name goes out as given, not as the full path, so that a golden
        // file holds wherever the model folder is copied. The checksum tells
        // two files of one name apart.
        model->params_out = "(rx14 (loaded_file \"" + name->second + "\") (loaded_corner \""
                            + model->params.corner + "\") (loaded_checksum \""
                            + hex32(model->params.checksum) + "\"))";
        *AMI_parameters_out = &model->params_out[0];
    } catch (const std::exception &error) {
        model->message = std::string("rx14: error: ") + error.what();
    }
    *msg = &model->message[0];
    return model->ready ? 1 : 0;
}

extern "C" long AMI_GetWave(double *wave, long wave_size, double *clock_times,
                            char **AMI_parameters_out, void *AMI_memory_handle)
{
    AmiModel *model = static_cast<AmiModel *>(AMI_memory_handle);
    if (!model || !model->ready)
        return 0;
    *AMI_parameters_out = &model->params_out[0];

    // Clock times are the sampling instants less UI/2, ended by -1
    double ui = model->ui;
    long clocks = 0;
    for (long i = 0; i < wave_size; ++i) {
        Sample s = model->receiver->step(wave[i]);
        wave[i] = s.slicer_in;
        if (s.decided && clock_times)
            clock_times[clocks++] = s.decision.time - 0.5 * ui;
    }
    if (clock_times)
        clock_times[clocks] = -1.0;
    return 1;
}

extern "C" long AMI_Close(void *AMI_memory_handle)
{
    delete static_cast<AmiModel *>(AMI_memory_handle);
    return 1;
}

// ---------------------------------------------------------------------------
// Whole-waveform entries
// ---------------------------------------------------------------------------

extern "C" int rx14_run(const char *param_path, const double *wave, long size, double dt,
                        int boost, int tap, int thr, int trim_even, int trim_odd, int trim_error,
                        double phase_s, int linear,
                        double *sum_even, double *sum_odd, double *slicer_in,
                        double *instants, int *decisions, int *errors, long max_instants,
                        long *instant_count, char *message, long message_size)
{
    return guarded(message, message_size, [&] {
        Params p = read_params(param_path);
        Codes c;
        c.boost = boost, c.tap = tap, c.thr = thr;
        c.trim_even = trim_even, c.trim_odd = trim_odd, c.trim_error = trim_error;
        c.phase = phase_s;
        c.linear = linear != 0;
        Receiver receiver(p, dt, p.ui, c);
        long count = 0;
        for (long i = 0; i < size; ++i) {
            Sample s = receiver.step(wave[i]);
            sum_even[i] = s.sum_even;
            sum_odd[i] = s.sum_odd;
            slicer_in[i] = s.slicer_in;
            if (s.decided) {
                if (count >= max_instants)
                    throw ModelError("more sampling instants than max_instants");
                instants[count] = s.decision.time;
                decisions[count] = s.decision.d > 0 ? 1 : 0;
                errors[count] = s.decision.err;
                ++count;
            }
        }
        *instant_count = count;
    });
}

extern "C" int rx14_linear(const char *param_path, const double *wave, long size, double dt,
                           int boost, double *out, char *message, long message_size)
{
    return guarded(message, message_size, [&] {
        Params p = read_params(param_path);
        Codes c;
        c.boost = boost;
        c.linear = true;
        Receiver chain(p, dt, p.ui, c, false);
        for (long i = 0; i < size; ++i)
            out[i] = chain.step(wave[i]).sum_even;
    });
}

extern "C" int rx14_value(const char *param_path, const char *key, int index, double *value,
                          char *message, long message_size)
{
    return guarded(message, message_size, [&] {
        Params p = read_params(param_path);
        std::string name(key);
        auto pick = [&](const auto &table) {
            int last = static_cast<int>(table.size()) - 1;
            if (index < 0 || index > last)
                throw ModelError(name + ": index " + std::to_string(index) + " is outside 0 to "
                                 + std::to_string(last));
            return table[index];
        };
        if (name == "ui_s") *value = p.ui;
        else if (name == "clock_delay_s") *value = p.clock_delay;
        else if (name == "aperture_s") *value = p.aperture;
        else if (name == "decision_delay_s") *value = p.decision_delay;
        else if (name == "sum_tap_v") *value = pick(p.sum.tap_v);
        else if (name == "thr_trip_v") *value = pick(p.thr_trip_v);
        else if (name == "trim_v") *value = pick(p.trim_v);
        else throw ModelError("rx14_value: unknown key " + name);
    });
}

extern "C" int rx14_chain_gain(const char *param_path, int boost, double frequency, double *gain,
                               char *message, long message_size)
{
    return guarded(message, message_size, [&] {
        Params p = read_params(param_path);
        if (boost < 0 || boost >= BOOSTS)
            throw ModelError("boost code " + std::to_string(boost) + " is outside 0 to 7");
        *gain = chain_gain(p, boost, frequency);
    });
}

// ---------------------------------------------------------------------------
// Word entry
// ---------------------------------------------------------------------------

extern "C" void *rx14_word_open(const char *param_path, const char *pulse_path, long long seed)
{
    try {
        WordModel *model = new WordModel;
        model->params = read_params(param_path);
        model->pattern = prbs7_pads(read_pulse(pulse_path), model->params.ui);
        double ui = model->params.ui;
        model->receiver.reset(new Receiver(model->params, ui / UI_SAMPLES, ui, model->codes));
        model->receiver->set_noise_seed(static_cast<uint64_t>(seed));
        last_error.clear();
        return model;
    } catch (const std::exception &error) {
        last_error = error.what();
        return nullptr;
    }
}

extern "C" int rx14_word_codes(void *handle, int boost, int tap, int thr, int trim_even,
                               int trim_odd, int trim_error, int cal, double phase_s)
{
    return guarded(nullptr, 0, [&] {
        WordModel *model = static_cast<WordModel *>(handle);
        if (!model)
            throw ModelError("rx14_word_codes: no model");
        Codes c = model->codes;
        c.boost = boost, c.tap = tap, c.thr = thr;
        c.trim_even = trim_even, c.trim_odd = trim_odd, c.trim_error = trim_error;
        c.cal = cal != 0;
        c.phase = phase_s;
        model->receiver->set_codes(c);
        model->codes = c;

        // Input-referred noise follows the boost code
        Analog a = model->analog;
        a.noise = model->noise_in * chain_gain(model->params, c.boost, 0.5 / model->params.ui);
        model->receiver->set_analog(a);
    });
}

extern "C" int rx14_word_analog(void *handle, double offset_even, double offset_odd,
                                double offset_error, double noise_rms)
{
    return guarded(nullptr, 0, [&] {
        WordModel *model = static_cast<WordModel *>(handle);
        if (!model)
            throw ModelError("rx14_word_analog: no model");
        if (!(noise_rms >= 0) || !std::isfinite(offset_even + offset_odd + offset_error + noise_rms))
            throw ModelError("rx14_word_analog: offsets must be finite and noise zero or positive");
        model->noise_in = noise_rms;
        model->analog = {offset_even, offset_odd, offset_error,
                         noise_rms * chain_gain(model->params, model->codes.boost, 0.5 / model->params.ui)};
        model->receiver->set_analog(model->analog);
    });
}

// D[0] is the earliest bit and always an even instant; ERR is taken with D[0]
extern "C" int rx14_word_next(void *handle, int *data, int *err)
{
    return guarded(nullptr, 0, [&] {
        WordModel *model = static_cast<WordModel *>(handle);
        if (!model)
            throw ModelError("rx14_word_next: no model");
        auto &queue = model->decisions;
        while (!queue.empty() && queue.front().n % WORD_BITS != 0)
            queue.pop_front();
        while (queue.size() < WORD_BITS) {
            Sample s = model->receiver->step(model->pattern[model->position]);
            if (++model->position == model->pattern.size())
                model->position = 0;
            if (s.decided && (!queue.empty() || s.decision.n % WORD_BITS == 0))
                queue.push_back(s.decision);
        }
        int word = 0;
        for (int bit = 0; bit < WORD_BITS; ++bit)
            word |= (queue[bit].d > 0 ? 1 : 0) << bit;
        *data = word;
        *err = queue[0].err;
        queue.erase(queue.begin(), queue.begin() + WORD_BITS);
    });
}

extern "C" void rx14_word_close(void *handle)
{
    delete static_cast<WordModel *>(handle);
}

extern "C" const char *rx14_last_error(void)
{
    return last_error.c_str();
}
