#include "helpers.hpp"
#include "response.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>

using namespace ecmis;
using ecmis::testing::error_of;

namespace {

constexpr double drawn = 150;

double percent(double value)
{
    return drawn * value / 100;
}

struct Knots {
    std::vector<double> moves, changes;
};

// percent, move in nm and change in ps a line
Knots read_knots(const std::string& name)
{
    Knots knots;
    for (const auto& line : split_lines(read_text(project_root() / "tests/cases/response" / name))) {
        auto words = split_words(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        EXPECT_EQ(words.size(), 3u) << line;
        EXPECT_DOUBLE_EQ(percent(std::stod(words[0])), std::stod(words[1])) << line;
        knots.moves.push_back(std::stod(words[1]));
        knots.changes.push_back(std::stod(words[2]));
    }
    return knots;
}

std::vector<double> normal_moves()
{
    std::vector<double> moves;
    for (double step : {-6, -4, -2, -1, 1, 2, 4, 6})
        moves.push_back(percent(step));
    return moves;
}

// every interval of one side holds values between its two knots only
void expect_within_knots(const Response& response, const std::vector<double>& moves, const std::vector<double>& changes)
{
    for (size_t k = 0; k + 1 < moves.size(); ++k) {
        double low = std::min(changes[k], changes[k + 1]), high = std::max(changes[k], changes[k + 1]);
        for (int step = 0; step <= 1000; ++step) {
            double value = response.at(moves[k] + (moves[k + 1] - moves[k]) * step / 1000);
            EXPECT_GE(value, low - 1e-12) << "interval " << moves[k] << " to " << moves[k + 1];
            EXPECT_LE(value, high + 1e-12) << "interval " << moves[k] << " to " << moves[k + 1];
        }
    }
}

}

TEST(Response, ReproducesKnots)
{
    auto moves = normal_moves();
    std::vector<double> changes = {1.39, 0.91, 0.531, -0.029, 0.4, 1.3, 0.2, 1.6};
    Response response(moves, changes);
    for (size_t k = 0; k < moves.size(); ++k)
        EXPECT_NEAR(response.at(moves[k]), changes[k], 1e-12) << moves[k];
    EXPECT_EQ(response.at(0), 0);
    EXPECT_EQ(response.lowest(), -9);
    EXPECT_EQ(response.highest(), 9);

    std::vector<double> reversed_moves(moves.rbegin(), moves.rend()), reversed_changes(changes.rbegin(), changes.rend());
    Response reversed(reversed_moves, reversed_changes);
    for (double move = -9; move <= 9; move += 0.25)
        EXPECT_EQ(reversed.at(move), response.at(move)) << move;
}

TEST(Response, DesignReviewZ1)
{
    // the longer side's knots in the file are made up
    auto knots = read_knots("z1_x0.txt");
    ASSERT_EQ(knots.moves.size(), 8u);
    Response response(knots.moves, knots.changes);

    // a cubic through -1, -2 and -6 % alone gave +1.963 ps here
    EXPECT_EQ(response.at(-6), 0.910);
    double between = response.at(-4.5);
    EXPECT_GE(between, 0.531);
    EXPECT_LE(between, 0.910);
    double outer = response.at(-7.5);
    EXPECT_GE(outer, 0.910);
    EXPECT_LE(outer, 1.390);

    double highest = -std::numeric_limits<double>::infinity();
    for (int step = 0; step <= 9000; ++step)
        highest = std::max(highest, response.at(-9 + step * 0.001));
    EXPECT_LE(highest, 1.390);
}

TEST(Response, MonotoneDataStayMonotone)
{
    // steps a plain cubic would overshoot
    auto moves = normal_moves();
    std::vector<double> changes = {-2.0, -1.95, -0.1, -0.08, 0.05, 0.06, 1.5, 1.55};
    Response response(moves, changes);
    double previous = response.at(-9);
    for (int step = 1; step <= 18000; ++step) {
        double value = response.at(-9 + step * 0.001);
        EXPECT_GE(value, previous - 1e-12) << -9 + step * 0.001;
        previous = value;
    }
    expect_within_knots(response, {-9, -6, -3, -1.5, 0}, {-2.0, -1.95, -0.1, -0.08, 0});
    expect_within_knots(response, {0, 1.5, 3, 6, 9}, {0, 0.05, 0.06, 1.5, 1.55});
}

TEST(Response, TurningDataStayBetweenNeighbours)
{
    // up then down on each side
    auto moves = normal_moves();
    std::vector<double> changes = {-0.6, 0.2, 0.9, 0.3, 0.5, 1.2, 0.3, -0.4};
    Response response(moves, changes);
    expect_within_knots(response, {-9, -6, -3, -1.5, 0}, {-0.6, 0.2, 0.9, 0.3, 0});
    expect_within_knots(response, {0, 1.5, 3, 6, 9}, {0, 0.5, 1.2, 0.3, -0.4});
}

TEST(Response, SidesAreIndependent)
{
    auto moves = normal_moves();
    std::vector<double> changes = {1.39, 0.91, 0.531, -0.029, 0.4, 0.7, 1.2, 1.6};
    Response response(moves, changes);
    for (double longer : {-3.0, 0.0, 0.45, 40.0}) {
        auto moved = changes;
        moved[4] = longer;
        Response other(moves, moved);
        for (int step = 0; step <= 900; ++step)
            EXPECT_EQ(other.at(-9 + step * 0.01), response.at(-9 + step * 0.01)) << longer;
        EXPECT_NE(other.at(2), response.at(2));
    }
}

TEST(Response, TwoKnotsAreLinear)
{
    Response response({percent(6), percent(-6)}, {0.83, -1.27});
    EXPECT_EQ(response.at(percent(3)), response.at(percent(6)) / 2);
    EXPECT_EQ(response.at(percent(-3)), response.at(percent(-6)) / 2);
    EXPECT_NEAR(response.at(percent(1)), 0.83 / 6, 1e-15);
    EXPECT_NEAR(response.at(percent(-5)), -1.27 * 5 / 6, 1e-15);
    EXPECT_EQ(response.lowest(), -9);
    EXPECT_EQ(response.highest(), 9);
}

TEST(Response, Errors)
{
    auto moves = normal_moves();
    std::vector<double> changes = {1.39, 0.91, 0.531, -0.029, 0.4, 0.7, 1.2, 1.6};
    Response response(moves, changes);
    EXPECT_NE(error_of([&] { response.at(9.01); }).find("outside"), std::string::npos);
    EXPECT_NE(error_of([&] { response.at(-9.01); }).find("outside"), std::string::npos);
    EXPECT_NE(error_of([&] { response.at(std::nan("")); }).find("outside"), std::string::npos);
    EXPECT_NEAR(response.at(9 + 1e-9), 1.6, 1e-12);
    EXPECT_NEAR(response.at(-9 - 1e-9), 1.39, 1e-12);

    auto with = [&](size_t k, double move, double change) {
        auto bad_moves = moves;
        auto bad_changes = changes;
        bad_moves[k] = move;
        bad_changes[k] = change;
        return error_of([&] { Response(bad_moves, bad_changes); });
    };
    EXPECT_NE(with(2, 0, 0.531).find("zero move"), std::string::npos);
    EXPECT_NE(with(2, -1.5, 0.531).find("repeated"), std::string::npos);
    EXPECT_NE(with(2, -3, std::nan("")).find("not finite"), std::string::npos);
    EXPECT_NE(with(2, std::nan(""), 0.531).find("not finite"), std::string::npos);
    EXPECT_NE(error_of([] { Response({1.5, 3, 6, 9}, {0.4, 0.7, 1.2, 1.6}); }).find("shorter side"), std::string::npos);
    EXPECT_NE(error_of([] { Response({-1.5, -9}, {-0.029, 1.39}); }).find("longer side"), std::string::npos);
    EXPECT_NE(error_of([] { Response({-1.5, 9}, {-0.029}); }).find("changes"), std::string::npos);
}
