#include "session.hpp"

#include <gtest/gtest.h>

using namespace ecmis;

namespace {

Point inverter_point(const std::string& id, double slew, bool impossible = false)
{
    Point point;
    point.id = id;
    point.sources["va"] = "0 0 1n 0 " + format_number(1e-9 + slew) + " 1.8";
    point.capacitors["cl"] = 10e-15;
    point.stop = 5e-9;
    point.max_step = 10e-12;
    point.measures.push_back({"d", "trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1"});
    if (impossible)
        point.measures.push_back({"never", "trig v(a) val=0.9 rise=3 targ v(y) val=0.9 fall=1"});
    return point;
}

SessionSetup inverter_setup(const std::string& name, const std::vector<std::string>& readbacks)
{
    SessionSetup setup;
    setup.cell = "inverter";
    setup.corner = "test";
    setup.shared = read_text(project_root() / "tests/cases/session/binned_inverter.sp");
    setup.spiceinit = {"set num_threads=1"};
    setup.readbacks = readbacks;
    setup.run_folder = fs::temp_directory_path() / ("ecmis_session_" + name);
    setup.cache_folder = setup.run_folder / "cache";
    fs::remove_all(setup.run_folder);
    return setup;
}

}

TEST(Session, FailedResetThenGoodSplit)
{
    auto setup = inverter_setup("reset", {"lpar"});
    std::vector<Block> blocks = {
        {"good", {{"lpar", 1.5e-6}}, {inverter_point("p1", 100e-12)}},
        {"short", {{"lpar", 0.5e-6}}, {inverter_point("p1", 100e-12)}},
        {"after", {{"lpar", 1.8e-6}}, {inverter_point("p1", 100e-12)}},
    };
    SessionCounts counts;
    auto results = run_blocks(setup, blocks, counts);
    ASSERT_EQ(results.size(), 3u);
    EXPECT_TRUE(results[0].ok);
    EXPECT_TRUE(results[0].points.at("p1").ok);
    EXPECT_FALSE(results[1].ok);
    EXPECT_TRUE(results[1].points.empty() || !results[1].points.at("p1").ok);
    ASSERT_TRUE(results[2].ok) << results[2].reason;
    ASSERT_TRUE(results[2].points.at("p1").ok) << results[2].points.at("p1").reason;
    EXPECT_EQ(counts.sessions, 2);
    // a longer channel is slower, so the value is the new circuit's and not a rerun of the old
    EXPECT_GT(results[2].points.at("p1").values.at("d"), results[0].points.at("p1").values.at("d"));

    SessionCounts again;
    auto cached = run_blocks(setup, blocks, again);
    EXPECT_EQ(again.cached_blocks, 2);
    EXPECT_DOUBLE_EQ(cached[0].points.at("p1").values.at("d"), results[0].points.at("p1").values.at("d"));
}

TEST(Session, UnknownParameterGivesNoValue)
{
    auto setup = inverter_setup("unknown", {"lpar", "dl_nokit"});
    std::vector<Block> blocks = {{"one", {{"lpar", 1.5e-6}, {"dl_nokit", 6e-9}}, {inverter_point("p1", 100e-12)}}};
    SessionCounts counts;
    auto results = run_blocks(setup, blocks, counts);
    EXPECT_FALSE(results[0].ok);
    for (const auto& [id, point] : results[0].points)
        EXPECT_FALSE(point.ok);
}

TEST(Session, FailedMeasurementGivesNoValueToThatPointOnly)
{
    auto setup = inverter_setup("measure", {"lpar"});
    std::vector<Block> blocks = {{"one", {{"lpar", 1.5e-6}}, {inverter_point("bad", 100e-12, true), inverter_point("good", 200e-12)}}};
    SessionCounts counts;
    auto results = run_blocks(setup, blocks, counts);
    ASSERT_TRUE(results[0].ok) << results[0].reason;
    EXPECT_FALSE(results[0].points.at("bad").ok);
    EXPECT_TRUE(results[0].points.at("bad").values.empty());
    ASSERT_TRUE(results[0].points.at("good").ok) << results[0].points.at("good").reason;
    EXPECT_GT(results[0].points.at("good").values.at("d"), 10e-12);
}

TEST(Session, ReadBackMismatchRejectsThePoint)
{
    std::vector<Block> blocks = {{"one", {{"lpar", 1.5e-6}}, {inverter_point("p1", 100e-12)}}};
    std::vector<std::pair<char, std::string>> lines = {
        {'o', "@@split one"}, {'o', "@@point p1"}, {'o', "d = 5.0e-11 targ= 1 trig= 1"}, {'o', "rb0 = 1.4e-06"},
        {'o', "@@end p1"}, {'o', "@@done one"}};
    auto results = parse_session(lines, blocks, {"lpar"});
    EXPECT_TRUE(results[0].ok);
    EXPECT_FALSE(results[0].points.at("p1").ok);
    lines[3].second = "rb0 = 1.5e-06";
    EXPECT_TRUE(parse_session(lines, blocks, {"lpar"})[0].points.at("p1").ok);
    lines.insert(lines.begin() + 3, {'o', "d = 6.0e-11"});
    EXPECT_FALSE(parse_session(lines, blocks, {"lpar"})[0].points.at("p1").ok);
}

TEST(Session, StderrLineInPointFailsTheSplit)
{
    std::vector<Block> blocks = {{"one", {{"lpar", 1.5e-6}}, {inverter_point("p1", 100e-12)}}};
    std::vector<std::pair<char, std::string>> lines = {
        {'o', "@@split one"}, {'o', "@@point p1"}, {'e', "Error: Timestep too small"}, {'o', "d = 5.0e-11"},
        {'o', "rb0 = 1.5e-06"}, {'o', "@@end p1"}, {'o', "@@done one"}};
    auto results = parse_session(lines, blocks, {"lpar"});
    EXPECT_FALSE(results[0].ok);
}

TEST(Session, CompletedGminSteppingIsNoFailure)
{
    std::vector<Block> blocks = {{"one", {{"lpar", 1.5e-6}}, {inverter_point("p1", 100e-12)}}};
    std::vector<std::pair<char, std::string>> lines = {
        {'o', "@@split one"}, {'o', "@@point p1"}, {'e', "Note: Starting dynamic gmin stepping"},
        {'e', "Note: Dynamic gmin stepping completed"}, {'o', "d = 5.0e-11"}, {'o', "rb0 = 1.5e-06"}, {'o', "@@end p1"}, {'o', "@@done one"}};
    EXPECT_TRUE(parse_session(lines, blocks, {"lpar"})[0].ok);
    lines[3] = {'e', "Warning: Dynamic gmin stepping failed"};
    EXPECT_FALSE(parse_session(lines, blocks, {"lpar"})[0].ok);
    lines.erase(lines.begin() + 3);
    EXPECT_FALSE(parse_session(lines, blocks, {"lpar"})[0].ok);
}
