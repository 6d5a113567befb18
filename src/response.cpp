#include "response.hpp"
#include "util.hpp"

#include <algorithm>
#include <cmath>
#include <utility>

namespace ecmis {

namespace {

int sign(double value)
{
    return (value > 0) - (value < 0);
}

// one-sided three-point slope, limited as in the common PCHIP definition
double end_slope(double width, double next_width, double secant, double next_secant)
{
    double slope = ((2 * width + next_width) * secant - width * next_secant) / (width + next_width);
    if (sign(slope) != sign(secant))
        return 0;
    if (sign(secant) != sign(next_secant) && std::abs(slope) > 3 * std::abs(secant))
        return 3 * secant;
    return slope;
}

// Fritsch-Carlson slopes: zero where the data turn, else the weighted harmonic mean of the two secants
std::vector<double> pchip_slopes(const std::vector<double>& moves, const std::vector<double>& changes)
{
    size_t knots = moves.size();
    std::vector<double> width(knots - 1), secant(knots - 1);
    for (size_t k = 0; k + 1 < knots; ++k) {
        width[k] = moves[k + 1] - moves[k];
        secant[k] = (changes[k + 1] - changes[k]) / width[k];
    }
    if (knots == 2)
        return {secant[0], secant[0]};

    std::vector<double> slopes(knots, 0.0);
    for (size_t k = 1; k + 1 < knots; ++k)
        if (sign(secant[k - 1]) * sign(secant[k]) > 0) {
            double before = 2 * width[k] + width[k - 1], after = width[k] + 2 * width[k - 1];
            slopes[k] = (before + after) / (before / secant[k - 1] + after / secant[k]);
        }
    slopes[0] = end_slope(width[0], width[1], secant[0], secant[1]);
    slopes[knots - 1] = end_slope(width[knots - 2], width[knots - 3], secant[knots - 2], secant[knots - 3]);
    return slopes;
}

std::vector<std::pair<double, double>> checked_runs(const std::vector<double>& moves, const std::vector<double>& changes)
{
    if (moves.size() != changes.size())
        throw Error("response: " + std::to_string(moves.size()) + " moves against " + std::to_string(changes.size()) + " changes");
    std::vector<std::pair<double, double>> runs;
    for (size_t k = 0; k < moves.size(); ++k) {
        if (!std::isfinite(moves[k]) || !std::isfinite(changes[k]))
            throw Error("response: run " + std::to_string(k) + " has a move or change that is not finite");
        if (moves[k] == 0)
            throw Error("response: run " + std::to_string(k) + " has a zero move");
        runs.emplace_back(moves[k], changes[k]);
    }
    std::sort(runs.begin(), runs.end());
    for (size_t k = 0; k + 1 < runs.size(); ++k)
        if (runs[k].first == runs[k + 1].first)
            throw Error("response: the move " + format_number(runs[k].first) + " nm is repeated");
    return runs;
}

}

Response::Response(const std::vector<double>& moves, const std::vector<double>& changes)
{
    auto runs = checked_runs(moves, changes);
    for (const auto& [move, change] : runs)
        if (move < 0) {
            shorter_.moves.push_back(move);
            shorter_.changes.push_back(change);
        }
    shorter_.moves.push_back(0);
    shorter_.changes.push_back(0);
    longer_.moves.push_back(0);
    longer_.changes.push_back(0);
    for (const auto& [move, change] : runs)
        if (move > 0) {
            longer_.moves.push_back(move);
            longer_.changes.push_back(change);
        }

    if (shorter_.moves.size() < 2)
        throw Error("response: no run on the shorter side");
    if (longer_.moves.size() < 2)
        throw Error("response: no run on the longer side");
    shorter_.slopes = pchip_slopes(shorter_.moves, shorter_.changes);
    longer_.slopes = pchip_slopes(longer_.moves, longer_.changes);
}

double Response::at(double move) const
{
    double slack = 1e-9 * (highest() - lowest());
    if (!std::isfinite(move) || move < lowest() - slack || move > highest() + slack)
        throw Error("response: move " + format_number(move) + " nm lies outside the runs' " + format_number(lowest()) + " to " +
                    format_number(highest()) + " nm, and the response is not extrapolated");
    if (move > 0)
        return longer_.at(std::min(move, highest()));
    if (move < 0)
        return shorter_.at(std::max(move, lowest()));
    return 0;
}

double Response::lowest() const
{
    return shorter_.moves.front();
}

double Response::highest() const
{
    return longer_.moves.back();
}

double Response::Side::at(double move) const
{
    size_t k = 0;
    while (k + 2 < moves.size() && move > moves[k + 1])
        ++k;
    double width = moves[k + 1] - moves[k];
    double t = (move - moves[k]) / width, s = 1 - t;
    if (moves.size() == 2)
        return changes[0] + (changes[1] - changes[0]) * t;

    double ends = changes[k] * (1 + 2 * t) * s * s + changes[k + 1] * t * t * (3 - 2 * t);
    return ends + width * (slopes[k] * t * s * s - slopes[k + 1] * t * t * s);
}

}
