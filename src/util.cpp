#include "util.hpp"

#include <openssl/evp.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fcntl.h>
#include <poll.h>
#include <fstream>
#include <iomanip>
#include <regex>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

namespace ecmis {

std::string read_text(const fs::path& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw Error("cannot read " + path.string());
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text)
{
    if (path.has_parent_path())
        fs::create_directories(path.parent_path());
    fs::path partial = path;
    partial += ".partial";
    {
        std::ofstream stream(partial, std::ios::binary);
        if (!stream)
            throw Error("cannot write " + path.string());
        stream << text;
        if (!stream)
            throw Error("cannot write " + path.string());
    }
    fs::rename(partial, path);
}

std::string expand(const std::string& text)
{
    static const std::regex variable(R"(\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?)");
    std::string result;
    auto begin = std::sregex_iterator(text.begin(), text.end(), variable);
    size_t last = 0;
    for (auto match = begin; match != std::sregex_iterator(); ++match) {
        const char* value = std::getenv((*match)[1].str().c_str());
        if (!value)
            throw Error("environment variable " + (*match)[1].str() + " is not set (needed by " + text + ")");
        result += text.substr(last, match->position() - last) + value;
        last = match->position() + match->length();
    }
    return result + text.substr(last);
}

std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

std::vector<std::string> split_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string trim(const std::string& text)
{
    auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> comma_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    for (std::string item; std::getline(stream, item, ',');)
        if (!trim(item).empty())
            items.push_back(trim(item));
    return items;
}

bool starts_with(const std::string& text, const std::string& start)
{
    return text.compare(0, start.size(), start) == 0;
}

std::string replace_all(std::string text, const std::string& from, const std::string& to)
{
    if (from.empty())
        return text;
    for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
    return text;
}

std::string sha256_hex(const std::string& data)
{
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr);
    std::ostringstream hex;
    for (unsigned int i = 0; i < length; ++i)
        hex << std::hex << std::setw(2) << std::setfill('0') << int(digest[i]);
    return hex.str();
}

double spice_number(const std::string& text)
{
    static const std::regex form(R"(^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|mil|[fpnumkgt])?[a-z]*\s*$)",
                                 std::regex::icase);
    std::smatch match;
    if (!std::regex_match(text, match, form))
        throw Error("not a number: '" + text + "'");
    double value = std::stod(match[1].str());
    std::string suffix = lower(match[2].str());
    static const std::map<std::string, double> scale = {
        {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3}, {"k", 1e3},
        {"meg", 1e6}, {"g", 1e9}, {"t", 1e12}, {"mil", 25.4e-6}, {"", 1.0}};
    return value * scale.at(suffix);
}

std::string format_number(double value, int digits)
{
    std::ostringstream text;
    text << std::setprecision(digits) << value;
    return text.str();
}

std::vector<std::pair<char, std::string>> run_tagged(const std::vector<std::string>& argv, const fs::path& folder, int& status,
                                                     const std::map<std::string, std::string>& environment)
{
    int out_pipe[2], err_pipe[2];
    if (argv.empty())
        throw Error("empty command");
    // close-on-exec, so that a command started at the same time in another thread holds no copy of these pipes
    if (pipe2(out_pipe, O_CLOEXEC) != 0 || pipe2(err_pipe, O_CLOEXEC) != 0)
        throw Error("pipe failed");
    fs::create_directories(folder);
    pid_t pid = fork();
    if (pid < 0)
        throw Error("fork failed for " + argv[0]);
    if (pid == 0) {
        if (chdir(folder.c_str()) != 0)
            _exit(127);
        int nothing = open("/dev/null", O_RDONLY);
        dup2(nothing, 0);
        dup2(out_pipe[1], 1);
        dup2(err_pipe[1], 2);
        close(out_pipe[0]);
        close(err_pipe[0]);
        for (const auto& [key, value] : environment)
            setenv(key.c_str(), value.c_str(), 1);
        std::vector<char*> words;
        for (const auto& word : argv)
            words.push_back(const_cast<char*>(word.c_str()));
        words.push_back(nullptr);
        execvp(words[0], words.data());
        _exit(127);
    }
    close(out_pipe[1]);
    close(err_pipe[1]);
    std::vector<std::pair<char, std::string>> lines;
    std::string partial[2];
    pollfd watched[2] = {{out_pipe[0], POLLIN, 0}, {err_pipe[0], POLLIN, 0}};
    int open_count = 2;
    char buffer[65536];
    while (open_count > 0) {
        if (poll(watched, 2, -1) < 0)
            break;
        for (int k = 0; k < 2; ++k) {
            if (watched[k].fd < 0 || !(watched[k].revents & (POLLIN | POLLHUP | POLLERR)))
                continue;
            ssize_t count = read(watched[k].fd, buffer, sizeof buffer);
            if (count <= 0) {
                close(watched[k].fd);
                watched[k].fd = -1;
                --open_count;
                continue;
            }
            partial[k].append(buffer, count);
            size_t end;
            while ((end = partial[k].find('\n')) != std::string::npos) {
                lines.emplace_back(k == 0 ? 'o' : 'e', partial[k].substr(0, end));
                partial[k].erase(0, end + 1);
            }
        }
    }
    for (int k = 0; k < 2; ++k)
        if (!partial[k].empty())
            lines.emplace_back(k == 0 ? 'o' : 'e', partial[k]);
    int raw = 0;
    waitpid(pid, &raw, 0);
    status = WIFEXITED(raw) ? WEXITSTATUS(raw) : 128 + WTERMSIG(raw);
    if (status == 127 && lines.empty())
        throw Error("cannot run " + argv[0] + " (not installed or not on PATH)");
    return lines;
}

Outcome run_command(const std::vector<std::string>& argv, const fs::path& folder,
                    const std::map<std::string, std::string>& environment)
{
    Outcome outcome;
    for (const auto& [stream, line] : run_tagged(argv, folder, outcome.status, environment))
        (stream == 'o' ? outcome.out : outcome.err) += line + "\n";
    return outcome;
}

fs::path project_root()
{
    if (const char* root = std::getenv("ECMIS_ROOT"))
        return root;
    return ECMIS_ROOT;
}

}
