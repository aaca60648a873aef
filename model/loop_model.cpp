// ------------------------------------------------------------------------------
// loop_model.cpp  Event-driven loop model fitted to the block benches
// ------------------------------------------------------------------------------
#include "loop_model.hpp"

#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace tulip {

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

double wrap(double time, double period)
{
    return time - period * std::floor(time / period);
}

bool high_half(double time, double period)
{
    return wrap(time, period) < 0.5 * period;
}

}  // namespace

// ------------------------------------------------------------------------------
// Ring table
// ------------------------------------------------------------------------------
// ln f is a cubic Hermite curve through the points, with the slope at each
// point taken from the quadratic through it and its neighbours, so three points
// give exactly their quadratic. Outside the points it continues as a line.

RingTable::RingTable(const std::map<int, std::vector<RingPoint>>& ring)
{
    for (const auto& [band, points] : ring) {
        if (points.size() < 3)
            throw ModelError("band " + std::to_string(band) + " has fewer than three points");
        Curve curve;
        for (const RingPoint& point : points) {
            if (!(point.frequency > 0.0))
                throw ModelError("band " + std::to_string(band) + " has a frequency of zero");
            curve.x.push_back(point.vctrl);
            curve.y.push_back(std::log(point.frequency));
        }
        const std::size_t n = curve.x.size();
        for (std::size_t i = 1; i < n; ++i)
            if (!(curve.x[i] > curve.x[i - 1]))
                throw ModelError("band " + std::to_string(band) + " points do not ascend");

        // Three-point slope at x[at] from the points around centre
        auto slope = [&](std::size_t centre, std::size_t at) {
            const double x0 = curve.x[centre - 1], x1 = curve.x[centre], x2 = curve.x[centre + 1];
            const double y0 = curve.y[centre - 1], y1 = curve.y[centre], y2 = curve.y[centre + 1];
            const double x = curve.x[at];
            return y0 * (2 * x - x1 - x2) / ((x0 - x1) * (x0 - x2)) +
                   y1 * (2 * x - x0 - x2) / ((x1 - x0) * (x1 - x2)) +
                   y2 * (2 * x - x0 - x1) / ((x2 - x0) * (x2 - x1));
        };
        curve.slope.resize(n);
        curve.slope[0] = slope(1, 0);
        curve.slope[n - 1] = slope(n - 2, n - 1);
        for (std::size_t i = 1; i + 1 < n; ++i)
            curve.slope[i] = slope(i, i);
        curves_[band] = curve;
    }
}

std::vector<int> RingTable::bands() const
{
    std::vector<int> list;
    for (const auto& entry : curves_)
        list.push_back(entry.first);
    return list;
}

const RingTable::Curve& RingTable::curve(int band) const
{
    const auto found = curves_.find(band);
    if (found == curves_.end())
        throw ModelError("the ring table has no band " + std::to_string(band));
    return found->second;
}

double RingTable::evaluate(const Curve& curve, double x, double* derivative)
{
    const std::size_t n = curve.x.size();
    if (x <= curve.x.front() || x >= curve.x.back()) {
        const std::size_t end = x <= curve.x.front() ? 0 : n - 1;
        if (derivative)
            *derivative = curve.slope[end];
        return curve.y[end] + curve.slope[end] * (x - curve.x[end]);
    }
    const std::size_t i =
        std::upper_bound(curve.x.begin(), curve.x.end(), x) - curve.x.begin() - 1;
    const double h = curve.x[i + 1] - curve.x[i];
    const double u = (x - curve.x[i]) / h;
    const double y0 = curve.y[i], y1 = curve.y[i + 1];
    const double m0 = curve.slope[i] * h, m1 = curve.slope[i + 1] * h;
    const double u2 = u * u, u3 = u2 * u;
    if (derivative)
        *derivative = ((6 * u2 - 6 * u) * y0 + (3 * u2 - 4 * u + 1) * m0 +
                       (-6 * u2 + 6 * u) * y1 + (3 * u2 - 2 * u) * m1) / h;
    return (2 * u3 - 3 * u2 + 1) * y0 + (u3 - 2 * u2 + u) * m0 + (-2 * u3 + 3 * u2) * y1 +
           (u3 - u2) * m1;
}

double RingTable::frequency(int band, double vctrl) const
{
    return std::exp(evaluate(curve(band), vctrl, nullptr));
}

double RingTable::gain(int band, double vctrl) const
{
    double derivative = 0.0;
    evaluate(curve(band), vctrl, &derivative);
    return derivative;
}

double RingTable::vctrl_for(int band, double frequency) const
{
    const Curve& table = curve(band);
    const double target = std::log(frequency);
    double low  = table.x.front() - 1.0;
    double high = table.x.back() + 1.0;
    double low_value  = evaluate(table, low, nullptr) - target;
    double high_value = evaluate(table, high, nullptr) - target;
    if (low_value * high_value > 0.0)
        throw ModelError("band " + std::to_string(band) + " cannot reach " +
                         format_figure(frequency) + " Hz");
    for (int iteration = 0; iteration < 200 && high - low > 1e-12; ++iteration) {
        const double middle = 0.5 * (low + high);
        const double value  = evaluate(table, middle, nullptr) - target;
        if ((value < 0.0) == (low_value < 0.0)) {
            low = middle;
            low_value = value;
        } else {
            high = middle;
        }
    }
    return 0.5 * (low + high);
}

// ------------------------------------------------------------------------------
// Master sampled at a fixed phase
// ------------------------------------------------------------------------------

MasterParameters master_parameters(const LoopFit& fit, const MasterFit& master)
{
    MasterParameters parameters;
    parameters.period        = 1.0 / fit.fref;
    parameters.vdd           = fit.vdd;
    parameters.vmid          = fit.filter.vmid;
    parameters.memory        = fit.filter.memory;
    parameters.phi1_width    = fit.filter.phi1_width;
    parameters.phi1_end      = fit.filter.phi1_end;
    parameters.tau_charge    = master.tau_charge;
    parameters.tau_discharge = master.tau_discharge;
    parameters.xor_delay     = master.xor_delay;
    parameters.level_high    = fit.vdd - master.high_drop;
    parameters.level_low     = master.low_rise;
    return parameters;
}

// Master at the end of phi1 from v0 at its start, fb lagging ref by phase
double master_after_phi1(const MasterParameters& p, double phase, double v0)
{
    const double period = p.period;
    const double lag    = phase / (2.0 * M_PI) * period;
    const double start  = p.phi1_end - p.phi1_width;
    const double stop   = p.phi1_end;

    std::vector<double> times = {start, stop};
    for (double base : {0.0, 0.5 * period, lag, lag + 0.5 * period}) {
        const double first = p.xor_delay + base;
        const double k0 = std::ceil((start - first) / period);
        for (double k = k0;; k += 1.0) {
            const double time = first + k * period;
            if (time >= stop)
                break;
            if (time > start)
                times.push_back(time);
        }
    }
    std::sort(times.begin(), times.end());

    double v = v0;
    for (std::size_t i = 0; i + 1 < times.size(); ++i) {
        const double span = times[i + 1] - times[i];
        if (span <= 0.0)
            continue;
        const double middle = 0.5 * (times[i] + times[i + 1]) - p.xor_delay;
        const bool   high   = high_half(middle, period) != high_half(middle - lag, period);
        const double level  = high ? p.level_high : p.level_low;
        const double tau    = high ? p.tau_charge : p.tau_discharge;
        v = level + (v - level) * std::exp(-span / tau);
    }
    return v;
}

double sampled_master(const MasterParameters& p, double phase)
{
    // The master starts each phi1 from Vmid plus the memory of the shared value, which
    // equals the sample itself once the loop has settled at this phase.
    const double offset = master_after_phi1(p, phase, 0.0);
    const double gain   = master_after_phi1(p, phase, 1.0) - offset;
    return (offset + gain * p.vmid * (1.0 - p.memory)) / (1.0 - gain * p.memory);
}

double sampled_slope(const MasterParameters& p, double phase)
{
    const double step = 1e-4;
    return (sampled_master(p, phase + step) - sampled_master(p, phase - step)) / (2.0 * step);
}

double lock_phase(const MasterParameters& p, double vctrl)
{
    double low  = 0.01 * M_PI;
    double high = 0.99 * M_PI;
    const double low_value  = sampled_master(p, low);
    const double high_value = sampled_master(p, high);
    if (!(low_value < high_value))
        throw ModelError("the sampled master curve does not rise with phase");
    if (vctrl < low_value || vctrl > high_value)
        throw ModelError("vctrl " + format_figure(vctrl) + " V lies outside the sampled curve " +
                         format_figure(low_value) + " .. " + format_figure(high_value) + " V");
    for (int iteration = 0; iteration < 100; ++iteration) {
        const double middle = 0.5 * (low + high);
        if (sampled_master(p, middle) < vctrl)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

// ------------------------------------------------------------------------------
// Slave charge at a trim change
// ------------------------------------------------------------------------------
// An idle element has its lower plate tied to vctrl and holds no charge, so an
// element switched on with the slave floating takes its share of the slave's
// charge and pulls vctrl down. One switched off cancels its own charge through
// its plates and leaves vctrl where it was. The slave over the master is
// 1 / update - 1 at each code, from the sharing fitted at this corner, which
// carries the switch junctions and the V2I gate that the netlist's capacitors
// alone leave out.

double trim_charge_step(const FilterFit& filter, int from, int to, double vctrl)
{
    auto slave = [&](int code) {
        const double update = filter.update.at(code);
        if (!(update > 0.0 && update < 1.0))
            throw ModelError("the update of trim code " + std::to_string(code) +
                             " lies outside 0 .. 1");
        return 1.0 / update - 1.0;
    };
    if (to <= from)
        return vctrl;
    return vctrl * slave(from) / slave(to);
}

// ------------------------------------------------------------------------------
// Event-driven loop
// ------------------------------------------------------------------------------

LoopModel::LoopModel(const LoopFit& fit)
    : fit_(std::make_shared<LoopFit>(fit)), ring_(std::make_shared<RingTable>(fit.ring))
{
    if (!fit.has_master)
        throw ModelError("the fit has no master time constants");
    master_parameters_ = master_parameters(fit, fit.master);
    period_ = 1.0 / fit.fref;

    // phi2 is placed one gap after phi1 falls, with the three gaps and the reset
    // pulse taken as equal shares of the time left outside phi1 and phi2.
    const double gap = 0.25 * (period_ - fit.filter.phi1_width - fit.filter.phi2_width);
    share_offset_ = wrap(fit.filter.phi1_end + gap + 0.5 * fit.filter.phi2_width, period_);

    slave_ = master_ = sample_ = tuned_ = fit.filter.vmid;
    controls_.band = ring_->bands().front();
    apply_controls(controls_);
    frequency_ = target_;
}

double LoopModel::divider_delay(int div_sel) const
{
    return fit_->divider_rise.at(div_sel);
}

void LoopModel::apply_controls(const Controls& controls)
{
    if (!ring_->has(controls.band))
        throw ModelError("band " + std::to_string(controls.band) + " is not in the fit");
    if (controls.trim < 0 || controls.trim >= trim_codes)
        throw ModelError("trim code " + std::to_string(controls.trim) + " is outside 0 .. 7");
    if (controls.div_sel < 0 || controls.div_sel >= divide_settings)
        throw ModelError("div_sel " + std::to_string(controls.div_sel) + " is outside 0 .. 3");
    if (controls.hold_sel < 0 || controls.hold_sel > 3)
        throw ModelError("hold_sel " + std::to_string(controls.hold_sel) + " is outside 0 .. 3");

    // A forced hold pulls the step back with its own settling at the next force events.
    if (controls.trim != controls_.trim)
        slave_ = trim_charge_step(fit_->filter, controls_.trim, controls.trim, slave_);

    // The counter keeps its count across a change of P, modulo the new length.
    divide_  = 4 * (4 + controls.div_sel);
    counter_ = counter_ % divide_;
    if (!controls.loop_en || controls.hold_sel != 0)
        phi1_ = false;
    gate_request_ = controls.mon_gate;
    const bool stepped = controls.trim != controls_.trim;
    controls_ = controls;
    if (stepped)
        update_target(true);
    else
        retarget();
}

// A new band acts on the ring at once, a new vctrl through the tuning path's dead time.
void LoopModel::update_target(bool through_tuning)
{
    if (through_tuning && fit_->tune_delay > 0.0) {
        queue(time_ + fit_->tune_delay, Kind::retune, false, slave_);
    } else {
        tuned_ = slave_;
        retarget();
    }
}

void LoopModel::retarget()
{
    target_ = ring_scale_ * ring_->frequency(controls_.band, std::clamp(tuned_, 0.0, fit_->vdd));
    if (!(fit_->tune_tau > 0.0))
        frequency_ = target_;
}

void LoopModel::set_ring_scale(double scale)
{
    ring_scale_ = scale;
    retarget();
}

void LoopModel::shift_reference(double seconds)
{
    pending_shift_ += seconds;
}

void LoopModel::step_slave(double delta)
{
    stepping_ = true;
    step_     = delta;
}

void LoopModel::set_bank(int trim)
{
    if (trim < 0 || trim >= trim_codes)
        throw ModelError("trim code " + std::to_string(trim) + " is outside 0 .. 7");
    controls_.trim = trim;
}

void LoopModel::set_slave(double vctrl)
{
    slave_ = vctrl;
    update_target(false);
}

double LoopModel::forced_level() const
{
    const FilterFit& filter = fit_->filter;
    switch (controls_.hold_sel) {
    case 1: return filter.vlo;
    case 2: return filter.vmid;
    default: return filter.vhi;
    }
}

void LoopModel::queue(double time, Kind kind, bool level, double value)
{
    pending_.push({time, kind, level, order_++, value});
}

double LoopModel::next_ring_edge() const
{
    const double need = 1.0 - fraction_;
    if (need <= 0.0)
        return time_;
    const double tau = fit_->tune_tau;
    if (!(tau > 0.0))
        return time_ + need / frequency_;
    if (std::abs(frequency_ - target_) < 1e-12 * target_)
        return time_ + need / target_;
    double span = need / frequency_;

    // Phase under a first-order lag: target t + (f - target) tau (1 - exp(-t / tau))
    for (int iteration = 0; iteration < 50; ++iteration) {
        const double decay = std::exp(-span / tau);
        const double phase = target_ * span + (frequency_ - target_) * tau * (1.0 - decay);
        const double rate  = target_ + (frequency_ - target_) * decay;
        const double step  = (phase - need) / rate;
        span -= step;
        if (std::abs(step) < 1e-16 + 1e-13 * span)
            break;
    }
    return time_ + std::max(span, 0.0);
}

void LoopModel::advance(double to)
{
    const double span = to - time_;
    if (span <= 0.0)
        return;

    const double tau = fit_->tune_tau;
    if (tau > 0.0) {
        const double decay = std::exp(-span / tau);
        fraction_ += target_ * span + (frequency_ - target_) * tau * (1.0 - decay);
        frequency_ = target_ + (frequency_ - target_) * decay;
    } else {
        fraction_ += frequency_ * span;
    }

    if (phi1_) {
        const bool   high  = ref_input_ != fb_input_;
        const double level = high ? master_parameters_.level_high : master_parameters_.level_low;
        const double rc    = high ? master_parameters_.tau_charge : master_parameters_.tau_discharge;
        master_ = level + (master_ - level) * std::exp(-span / rc);
    }
    time_ = to;
}

void LoopModel::ring_edge(std::vector<MonitorEdge>& edges)
{
    fraction_ = 0.0;
    ++edges_;
    ++record_.ring_cycles;

    counter_ = (counter_ + 1) % divide_;
    if (counter_ == 0)
        queue(time_ + fit_->divider_rise[controls_.div_sel], Kind::fb_pin, true);
    else if (counter_ == divide_ / 2)
        queue(time_ + fit_->divider_fall[controls_.div_sel], Kind::fb_pin, false);

    // Divide-by-2 clock: the prescaler counts down on its rising edge while the gate,
    // retimed on its falling edge, is open. mon_clk is the top state bit.
    if (edges_ % 2 == 0) {
        if (gate_) {
            prescaler_ = (prescaler_ + 15) % 16;
            if (prescaler_ == 15)
                edges.push_back({time_, true});
            else if (prescaler_ == 7)
                edges.push_back({time_, false});
        }
    } else {
        gate_ = gate_request_;
    }
}

void LoopModel::run_period(const Controls& controls, std::vector<MonitorEdge>& edges,
                           int& mon_state)
{
    edges.clear();
    apply_controls(controls);

    const double start  = ref_time_;
    const double length = period_ + pending_shift_;
    const double stop   = start + length;
    pending_shift_ = 0.0;
    record_ = PeriodRecord();
    record_.start = start;
    record_.stop  = stop;

    const double delay = master_parameters_.xor_delay;
    queue(start + delay, Kind::xor_ref, true);
    queue(start + 0.5 * period_ + delay, Kind::xor_ref, false);

    // Fixed events of the period
    std::vector<FixedEvent> fixed;
    const FilterFit& filter = fit_->filter;
    if (controls_.hold_sel != 0) {
        for (int step = 0; step < 8; ++step)
            fixed.push_back({start + step * length / 8.0, Fixed::force});
    } else if (controls_.loop_en) {
        fixed.push_back({start + wrap(filter.phi1_end, period_), Fixed::sample});
        fixed.push_back({start + share_offset_, Fixed::share});
        fixed.push_back({start + wrap(filter.phi1_end - filter.phi1_width, period_), Fixed::reset});
    }
    std::sort(fixed.begin(), fixed.end(),
              [](const FixedEvent& a, const FixedEvent& b) { return a.time < b.time; });
    fixed.erase(std::remove_if(fixed.begin(), fixed.end(),
                               [&](const FixedEvent& event) { return event.time >= stop; }),
                fixed.end());
    fixed.push_back({stop, Fixed::stop});

    std::size_t next = 0;
    while (true) {
        const double ring_time    = next_ring_edge();
        const double pending_time = pending_.empty() ? infinity : pending_.top().time;
        const FixedEvent& event   = fixed[next];

        if (pending_time <= event.time && pending_time <= ring_time) {
            const Pending item = pending_.top();
            pending_.pop();
            advance(item.time);
            switch (item.kind) {
            case Kind::fb_pin:
                fb_pin_ = item.level;
                if (item.level)
                    record_.fb_rise.push_back(item.time);
                queue(item.time + delay, Kind::xor_fb, item.level);
                break;
            case Kind::xor_ref:
                ref_input_ = item.level;
                break;
            case Kind::xor_fb:
                fb_input_ = item.level;
                break;
            case Kind::retune:
                tuned_ = item.value;
                retarget();
                break;
            }
            continue;
        }
        if (ring_time < event.time) {
            advance(ring_time);
            ring_edge(edges);
            continue;
        }

        advance(event.time);
        ++next;
        if (event.kind == Fixed::stop)
            break;
        switch (event.kind) {
        case Fixed::sample:
            phi1_   = false;
            sample_ = master_;
            record_.sampled = true;
            record_.sample  = sample_;
            break;
        case Fixed::share:
            if (stepping_) {
                slave_   += step_;
                stepping_ = false;
                frozen_   = true;
            } else if (!frozen_) {
                slave_ += filter.update[controls_.trim] * (sample_ - slave_);
            }
            master_ = slave_;
            update_target(true);
            break;
        case Fixed::reset:
            master_ = filter.vmid + filter.memory * (master_ - filter.vmid);
            phi1_   = true;
            break;
        case Fixed::force: {
            const double level  = forced_level();
            const double factor = fit_->hold_tau > 0.0 ? std::exp(-length / 8.0 / fit_->hold_tau) : 0.0;
            slave_  = level + (slave_ - level) * factor;
            master_ = slave_;
            update_target(true);
            break;
        }
        case Fixed::stop:
            break;
        }
    }

    record_.vctrl = slave_;
    ref_time_ = stop;
    mon_state = prescaler_;
}

void LoopModel::run(const Controls& controls, int periods)
{
    std::vector<MonitorEdge> edges;
    int state = 0;
    for (int i = 0; i < periods; ++i)
        run_period(controls, edges, state);
}

void LoopModel::preset_lock(const Controls& controls, double vctrl, double phase)
{
    controls_ = controls;
    slave_ = master_ = sample_ = tuned_ = vctrl;
    while (!pending_.empty())
        pending_.pop();
    apply_controls(controls);
    frequency_ = target_;
    frozen_    = false;
    stepping_  = false;
    time_ = ref_time_;

    // Place the counter so that fb rises phase after the next ref edge.
    const double lead  = phase / (2.0 * M_PI) * period_;
    const double cross = wrap(lead - divider_delay(controls.div_sel), period_);
    const double cycles = cross * frequency_;
    const double whole  = std::floor(cycles);
    fraction_ = 1.0 - (cycles - whole);
    if (fraction_ >= 1.0)
        fraction_ = 0.0;
    const long count = static_cast<long>(whole) + 1;
    counter_ = static_cast<int>(((-count) % divide_ + divide_) % divide_);

    fb_pin_    = counter_ < divide_ / 2;
    fb_input_  = fb_pin_;
    ref_input_ = false;
    const FilterFit& filter = fit_->filter;
    phi1_ = controls.loop_en && controls.hold_sel == 0 &&
            wrap(-(filter.phi1_end - filter.phi1_width), period_) < filter.phi1_width;
    record_ = PeriodRecord();
}

}  // namespace tulip
